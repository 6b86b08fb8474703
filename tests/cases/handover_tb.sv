// Two sequencers handing the bus over

`timescale 10ns / 10ns

module handover_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic frame_start = 1'b0;
  logic read_start = 1'b0;
  logic colsel_first, colsel_second, done_first, done_second;
  integer tick = 0;

  // The first column's READ_DONE is the second's READ_START, as in an array
  sequencer first (.clk(clk), .rst_n(rst_n), .bin(1'b0), .suppress(1'b1), .frame_start(frame_start),
                   .read_start(read_start), .standby(1'b0), .clamp(), .write(), .ref_gate(), .fb(), .flip(),
                   .az(), .oclamp(), .integ(), .read(), .colsel(colsel_first), .sel(), .pixel_select(),
                   .pixel_reset(), .pixel_transfer(), .row_valid(), .read_done(done_first), .sleep(), .park());
  sequencer second (.clk(clk), .rst_n(rst_n), .bin(1'b0), .suppress(1'b1), .frame_start(frame_start),
                    .read_start(done_first), .standby(1'b0), .clamp(), .write(), .ref_gate(), .fb(), .flip(),
                    .az(), .oclamp(), .integ(), .read(), .colsel(colsel_second), .sel(), .pixel_select(),
                    .pixel_reset(), .pixel_transfer(), .row_valid(), .read_done(done_second), .sleep(), .park());

  always #1 clk = !clk;

  // One line a tick, with the levels that the tick shows on the pins
  always @(negedge clk) begin
    tick <= tick + 1;
    if (rst_n) $display("tick %0d %b %b %b %b", tick, colsel_first, colsel_second, done_first, done_second);
  end

  // Frame into both, then a suppressed read of the first, which hands over to the second
  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) frame_start = 1'b1;
    @(negedge clk) frame_start = 1'b0;
    wait (first.phase == first.TRANSFER_ROW);
    wait (first.phase == first.IDLE);
    @(negedge clk) read_start = 1'b1;
    @(negedge clk) read_start = 1'b0;
    wait (done_second);
    repeat (4) @(negedge clk);
    $display("done");
    $finish;
  end

endmodule
