// Sequencer settle wait and bus edges

`timescale 10ns / 10ns

module settle_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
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

  always #1 clk = !clk;

  // Tick of the last edge of read, colsel and READ_DONE
  int tick = 0;
  int read_closed = 0, read_opened = 0, colsel_closed = 0, colsel_opened = 0, done_rose = 0;
  logic was_read = 1'b0, was_colsel = 1'b0, was_done = 1'b0;

  always @(negedge clk) begin
    tick++;
    if (read && !was_read) read_closed = tick;
    if (!read && was_read) read_opened = tick;
    if (colsel && !was_colsel) colsel_closed = tick;
    if (!colsel && was_colsel) colsel_opened = tick;
    if (read_done && !was_done) done_rose = tick;
    was_read = read;
    was_colsel = colsel;
    was_done = read_done;
  end

  // Edges of the column select and READ_DONE around the last read
  task automatic report_bus(input string name);
    repeat (10) @(posedge clk);
    $display("%s read: colsel closes %0d ticks before read, opens %0d ticks after read, READ_DONE rises %0d ticks after read",
             name, read_closed - colsel_closed, colsel_opened - read_opened, done_rose - read_opened);
  endtask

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
    report_bus("immediate");
    read_after(100, from_frame, from_start);
    $display("late read: read closes %0d ticks after the frame, %0d after READ_START", from_frame, from_start);
    report_bus("late");
    $finish;
  end

endmodule
