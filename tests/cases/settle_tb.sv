// Sequencer settle wait

`timescale 10ns / 10ns

module settle_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bin = 1'b0;
  logic suppress = 1'b1;
  logic frame_start = 1'b0;
  logic read_start = 1'b0;
  logic clamp, write, ref_gate, fb, flip, az, oclamp, integ, read;
  logic [16:0] sel;
  logic pixel_select, pixel_reset, pixel_transfer, row_valid;

  sequencer dut (.*);

  always #1 clk = !clk;

  // Ticks from the frame's end, or from READ_START, until read closes
  task automatic read_after(input int idle, output int from_frame, output int from_start);
    from_frame = 0;
    @(posedge clk) frame_start <= 1'b1;
    @(posedge clk) frame_start <= 1'b0;
    wait (pixel_select);
    wait (!pixel_select);
    repeat (idle) begin
      @(posedge clk);
      from_frame++;
    end
    read_start <= 1'b1;
    from_start = 0;
    @(posedge clk);
    read_start <= 1'b0;
    while (!read) begin
      @(posedge clk);
      from_frame++;
      from_start++;
    end
    wait (!read);
  endtask

  int from_frame, from_start;

  initial begin
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;

    read_after(0, from_frame, from_start);
    $display("immediate read: read closes %0d ticks after the frame, %0d after READ_START", from_frame, from_start);
    read_after(100, from_frame, from_start);
    $display("late read: read closes %0d ticks after the frame, %0d after READ_START", from_frame, from_start);
    $finish;
  end

endmodule
