// Sequencer reset test

// Nanosecond steps, finer than the sequencer's own, to look between its clock edges
`timescale 1ns / 1ns

module reset_tb;

  localparam int OUTPUTS = 34;
  localparam int TICK_NS = 20;

  // Output levels in reset, awake and idle, in the order of output_bits
  localparam logic [OUTPUTS-1:0] RESET_LEVELS = {10'b1111011000, 17'b0, 7'b0};

  logic clk = 1'b0;
  logic running = 1'b0;
  logic rst_n = 1'bx;
  logic bin = 1'b0;
  logic suppress = 1'b1;
  logic frame_start = 1'b0;
  logic read_start = 1'b0;
  logic standby = 1'b0;
  logic clamp, write, ref_gate, fb, flip, az, oclamp, integ, read, colsel;
  logic [16:0] sel;
  logic pixel_select, pixel_reset, pixel_transfer, row_valid, read_done;
  logic sleep, park;

  sequencer dut (.*);

  // Clock that can stop, always low while stopped
  always #10 if (running || clk) clk = !clk;

  int unknown_outputs = 0;
  int unknown_state = 0;
  int wrong_levels = 0;
  int early_starts = 0;

  function automatic logic [OUTPUTS-1:0] output_bits();
    return {clamp, write, ref_gate, fb, flip, az, oclamp, integ, read, colsel, sel, pixel_select, pixel_reset,
            pixel_transfer, row_valid, read_done, sleep, park};
  endfunction

  function automatic int unknown_bits(input logic [63:0] bits, input int width);
    int count = 0;
    for (int k = 0; k < width; k++) begin
      if (bits[k] !== 1'b0 && bits[k] !== 1'b1) count++;
    end
    return count;
  endfunction

  // Count X and Z on every output bit, and on the state registers
  // In reset, also count the output bits off their reset level
  task automatic count(input string when);
    logic [OUTPUTS-1:0] outputs;
    int found;
    int state;
    int wrong;

    outputs = output_bits();
    found = unknown_bits(outputs, OUTPUTS);
    state = unknown_bits(dut.phase, 4) + unknown_bits(dut.tick, 8) + unknown_bits(dut.row, 4)
        + unknown_bits(dut.quiet, 8) + unknown_bits({dut.binned, dut.suppressed}, 2)
        + unknown_bits({dut.frame_start_last, dut.read_start_last, dut.frame_waiting, dut.read_waiting,
                        dut.read_first, dut.waiting_bin, dut.waiting_suppress, dut.close_ended}, 8)
        + unknown_bits(dut.rest, 2) + unknown_bits(dut.frame_taken, 1);
    unknown_outputs += found;
    unknown_state += state;
    $display("  %0d ns, %s: %0d of %0d output bits unknown, %0d state bits unknown", $time, when, found,
             OUTPUTS, state);
    if (rst_n === 1'b0) begin
      wrong = 0;
      for (int k = 0; k < OUTPUTS; k++) wrong += outputs[k] !== RESET_LEVELS[k];
      wrong_levels += wrong;
      if (wrong != 0) $display("  %0d output bits off their reset level: %b", wrong, outputs);
    end
  endtask

  task automatic ticks(input int count);
    repeat (count) @(posedge clk);
    #5;
  endtask

  // Drive an input edge half a tick after a clock edge
  // RST_N low for three ticks with the clock running, counted once inside
  task automatic reset_for_three_ticks();
    rst_n = 1'b0;
    #2;
    count("in reset");
    ticks(3);
    rst_n = 1'b1;
  endtask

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

  // Ticks from the release of RST_N until colsel or pixel_select closes, at most twice the wake
  // The release comes half a tick after a clock edge, and the outputs change on the edges
  task automatic ticks_to_start(input realtime released, input logic frame, output real waited);
    int bound = 0;
    string name;
    name = frame ? "frame" : "read";
    while (!(frame ? pixel_select : colsel) && bound < 2 * dut.WAKE_TICKS) begin
      @(posedge clk);
      #1;
      bound++;
    end
    if (!(frame ? pixel_select : colsel)) $fatal(1, "no %s started after the release", name);
    waited = ($realtime - 1 - released) / TICK_NS;
  endtask

  // A one-tick RST_N, then a request right after it, which must wait out WAKE_TICKS
  task automatic request_after_short_reset(input logic frame);
    realtime released;
    real waited;
    string name;
    name = frame ? "frame" : "read";

    rst_n = 1'b0;
    #2;
    count("in a one-tick reset");
    ticks(1);
    rst_n = 1'b1;
    released = $realtime;
    if (frame) frame_start = 1'b1;
    else read_start = 1'b1;
    ticks(2);
    frame_start = 1'b0;
    read_start = 1'b0;
    count("2 ticks after release, request waiting");
    ticks_to_start(released, frame, waited);
    $display("  %s started %.2f ticks after RST_N rose, WAKE_TICKS is %0d", name, waited, dut.WAKE_TICKS);
    if (waited < dut.WAKE_TICKS) early_starts++;
  endtask

  initial begin
    logic [OUTPUTS-1:0] at_power_up;

    // Before any reset every output must read unknown, or the count below proves nothing
    #5;
    at_power_up = output_bits();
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
    reset_for_three_ticks();
    ticks(20);
    count("20 ticks after release");

    // A read is held behind the frame when the reset comes
    $display("reset in mid-frame with a read held, clock running");
    pulse_frame();
    ticks(500);
    pulse_read();
    ticks(300);
    $display("  %0d ns, frame running %b, read running %b", $time, pixel_select, read);
    reset_for_three_ticks();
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

    // The column asleep when the reset comes
    $display("reset while asleep, clock running");
    standby = 1'b1;
    ticks(10);
    $display("  %0d ns, sleep %b, park %b, write %b", $time, sleep, park, write);
    if (!sleep) $fatal(1, "bench setup: the column did not fall asleep with STANDBY high");
    reset_for_three_ticks();
    ticks(20);
    count("20 ticks after release, STANDBY high");

    // The wake count that RST_N loads keeps a request right after it off a cold bias
    $display("one-tick reset while asleep, READ_START right after it");
    if (!sleep) $fatal(1, "bench setup: the column did not fall asleep again after the reset");
    request_after_short_reset(1'b0);
    ticks(1200);
    count("after the read");
    $display("one-tick reset while asleep, FRAME_START right after it");
    if (!sleep) $fatal(1, "bench setup: the column did not fall asleep after the read");
    request_after_short_reset(1'b1);
    ticks(20);
    count("20 ticks into the frame");

    $display("unknown state bits over all checks: %0d", unknown_state);
    $display("output bits off their reset level in reset: %0d", wrong_levels);
    $display("requests that started within WAKE_TICKS of RST_N: %0d", early_starts);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_state != 0) $fatal(1, "the reset leaves %0d state bits unknown", unknown_state);
    if (wrong_levels != 0) $fatal(1, "%0d output bits off their reset level in reset", wrong_levels);
    if (early_starts != 0) $fatal(1, "%0d requests started within WAKE_TICKS of RST_N", early_starts);
    $finish;
  end

endmodule
