// Sequencer outputs at every tick

`timescale 10ns / 10ns

module schedule_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bin = 1'b0;
  logic suppress = 1'b0;
  logic frame_start = 1'b0;
  logic read_start = 1'b0;
  logic standby = 1'b0;
  logic clamp, write, ref_gate, fb, flip, az, oclamp, integ, read, colsel;
  logic [16:0] sel;
  logic pixel_select, pixel_reset, pixel_transfer, row_valid, read_done;
  logic sleep, park;

  sequencer dut (.*);

  always #1 clk = !clk;

  // Phase, row and tick that decoded the outputs now on the pins
  logic [3:0] shown_phase = '0;
  logic [3:0] shown_row = '0;
  logic [7:0] shown_tick = '0;

  always @(posedge clk) begin
    shown_phase <= dut.phase;
    shown_row <= dut.row;
    shown_tick <= dut.tick;
  end

  // One line a tick out of reset, named after the request that started the run
  string label = "reset";

  always @(negedge clk) begin
    if (rst_n)
      $display("sample %s %0d %0d %0d %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b", label, shown_phase,
               shown_row, shown_tick, clamp, write, ref_gate, fb, flip, az, oclamp, integ, colsel, read, sel,
               pixel_select, pixel_reset, pixel_transfer, row_valid);
  end

  // Frame, until pixel_select falls
  task automatic frame();
    label = "frame";
    @(negedge clk) frame_start = 1'b1;
    @(negedge clk) frame_start = 1'b0;
    wait (pixel_select);
    wait (!pixel_select);
    repeat (4) @(negedge clk);
  endtask

  // Read, until read has fallen and the close has passed
  task automatic read_column(input string name, input logic binning, input logic suppression);
    label = name;
    @(negedge clk);
    bin = binning;
    suppress = suppression;
    read_start = 1'b1;
    @(negedge clk) read_start = 1'b0;
    wait (read);
    wait (!read);
    repeat (8) @(negedge clk);
  endtask

  // Watchdog by count
  initial begin
    repeat (20000) @(posedge clk);
    $display("watchdog: the runs did not end within 20000 ticks");
    $finish;
  end

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    frame();
    read_column("full", 1'b0, 1'b0);
    read_column("suppressed", 1'b0, 1'b1);
    read_column("binned", 1'b1, 1'b1);
    $display("done");
    $finish;
  end

endmodule
