// Sequencer reset test

// Nanosecond steps, finer than the sequencer's own, to look between its clock edges
`timescale 1ns / 1ns

module reset_tb;

  localparam int OUTPUTS = 32;

  logic clk = 1'b0;
  logic running = 1'b0;
  logic rst_n = 1'bx;
  logic bin = 1'b0;
  logic suppress = 1'b1;
  logic frame_start = 1'b0;
  logic read_start = 1'b0;
  logic clamp, write, ref_gate, fb, flip, az, oclamp, integ, read, colsel;
  logic [16:0] sel;
  logic pixel_select, pixel_reset, pixel_transfer, row_valid, read_done;

  sequencer dut (.*);

  // Clock that can stop, always low while stopped
  always #10 if (running || clk) clk = !clk;

  int unknown_outputs = 0;
  int unknown_state = 0;

  function automatic int unknown_bits(input logic [63:0] bits, input int width);
    int count = 0;
    for (int k = 0; k < width; k++) begin
      if (bits[k] !== 1'b0 && bits[k] !== 1'b1) count++;
    end
    return count;
  endfunction

  // Count X and Z on every output bit, and on the state registers
  task automatic count(input string when);
    logic [OUTPUTS-1:0] outputs;
    int found;
    int state;

    outputs = {clamp, write, ref_gate, fb, flip, az, oclamp, integ, read, colsel, sel, pixel_select,
               pixel_reset, pixel_transfer, row_valid, read_done};
    found = unknown_bits(outputs, OUTPUTS);
    state = unknown_bits(dut.phase, 4) + unknown_bits(dut.tick, 8) + unknown_bits(dut.row, 4)
        + unknown_bits(dut.quiet, 8) + unknown_bits({dut.binned, dut.suppressed}, 2)
        + unknown_bits({dut.frame_start_last, dut.read_start_last, dut.frame_waiting, dut.read_waiting,
                        dut.read_first, dut.waiting_bin, dut.waiting_suppress, dut.close_ended}, 8);
    unknown_outputs += found;
    unknown_state += state;
    $display("  %0d ns, %s: %0d of %0d output bits unknown, %0d state bits unknown", $time, when, found,
             OUTPUTS, state);
  endtask

  task automatic ticks(input int count);
    repeat (count) @(posedge clk);
    #5;
  endtask

  // Drive an input edge half a tick after a clock edge
  task automatic pulse_frame();
    frame_start = 1'b1;
    ticks(2);
    frame_start = 1'b0;
  endtask

  task automatic pulse_read();
    read_start = 1'b1;
    ticks(2);
    read_start = 1'b0;
  endtask

  task automatic stop_clock();
    running = 1'b0;
    wait (!clk);
    #15;
  endtask

  task automatic start_clock();
    running = 1'b1;
    ticks(1);
  endtask

  initial begin
    logic [OUTPUTS-1:0] at_power_up;

    // Before any reset every output must read unknown, or the count below proves nothing
    #5;
    at_power_up = {clamp, write, ref_gate, fb, flip, az, oclamp, integ, read, colsel, sel, pixel_select,
                   pixel_reset, pixel_transfer, row_valid, read_done};
    $display("power-up without a clock, RST_N not yet driven: %0d of %0d output bits unknown",
             unknown_bits(at_power_up, OUTPUTS), OUTPUTS);
    if (unknown_bits(at_power_up, OUTPUTS) != OUTPUTS)
      $fatal(1, "bench setup: the outputs are known before any reset, so unknown ones can't be seen");

    // RST_N comes up low from an undriven pin, as at power-up
    $display("reset at power-up, clock stopped");
    rst_n = 1'b0;
    #5;
    count("in reset, no clock yet");
    start_clock();
    ticks(4);
    count("in reset, clock running");
    rst_n = 1'b1;
    ticks(20);
    count("20 ticks after release");

    $display("reset while idle, clock running");
    rst_n = 1'b0;
    #2;
    count("in reset");
    ticks(3);
    rst_n = 1'b1;
    ticks(20);
    count("20 ticks after release");

    // A read is held behind the frame when the reset comes
    $display("reset in mid-frame with a read held, clock running");
    pulse_frame();
    ticks(500);
    pulse_read();
    ticks(300);
    $display("  %0d ns, frame running %b, read running %b", $time, pixel_select, read);
    rst_n = 1'b0;
    #2;
    count("in reset");
    ticks(3);
    rst_n = 1'b1;
    ticks(100);
    count("100 ticks after release");

    // A frame is held behind the read when the clock stops
    $display("reset in mid-read with a frame held, clock stopped");
    pulse_frame();
    ticks(1800);
    pulse_read();
    ticks(200);
    pulse_frame();
    ticks(100);
    stop_clock();
    $display("  %0d ns, frame running %b, read running %b", $time, pixel_select, read);
    rst_n = 1'b0;
    #5;
    count("in reset, clock stopped");
    rst_n = 1'b1;
    #5;
    count("released, clock still stopped");
    start_clock();
    ticks(20);
    count("20 ticks after the clock restarts");

    $display("unknown state bits over all checks: %0d", unknown_state);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_state != 0) $fatal(1, "the reset leaves %0d state bits unknown", unknown_state);
    $finish;
  end

endmodule
