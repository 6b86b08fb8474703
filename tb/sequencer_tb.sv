// Sequencer bench with a column model

`timescale 10ns / 10ns

module sequencer_tb;

  // Column levels in volts, Cm = Cint = Cf
  localparam real VREF = 1.9;
  localparam real VOUT0 = 0.7;
  localparam real BUFFER_OFFSET = 0.004;
  localparam real OTA_OFFSET = -0.0025;
  localparam real CLAMP_INJECTION = -0.0015;
  localparam real DARK_COL = 1.8;
  localparam real TOLERANCE = 1e-6;

  localparam int CELLS = 16;
  localparam int DUMMY = 16;

  // The sequencer's own settle wait, compared with it at the start
  localparam int SETTLE_TICKS = 40;

  // Ticks without a frame or a read that end a scenario, longer than any wait inside one
  localparam int QUIET_TICKS = 100;
  localparam int SCENARIO_TICKS = 12000;

  // A held start must follow the end of the one before within this, SETTLE included
  localparam int HELD_START_TICKS = SETTLE_TICKS + 10;

  localparam int FRAME = 0;
  localparam int READ = 1;

  // Bench pins
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bin = 1'b0;
  logic suppress = 1'b0;
  logic frame_start = 1'b0;
  logic read_start = 1'b0;
  logic clamp, write, ref_gate, fb, flip, az, oclamp, integ, read;
  logic [16:0] sel;
  logic pixel_select, pixel_reset, pixel_transfer, row_valid;

  sequencer dut (.*);

  always #1 clk = !clk;

  int failures = 0;
  int tick = 0;

  task automatic fail(input string rule, input string what);
    failures++;
    $display("FAIL at %0d ns [%s] %s", $time * 10, rule, what);
  endtask

  // Pixel rows, a permutation of 16 levels whose binned pairs differ too, moved 1 mV a frame
  function automatic real pixel_signal(input int frame, input int row);
    int level;
    case (row)
      0: level = 0;    1: level = 11;   2: level = 8;    3: level = 14;
      4: level = 7;    5: level = 12;   6: level = 4;    7: level = 10;
      8: level = 15;   9: level = 5;    10: level = 2;   11: level = 13;
      12: level = 3;   13: level = 6;   14: level = 9;   default: level = 1;
    endcase
    return 0.02 + 0.06 * level + 0.001 * (frame % 8);
  endfunction

  // Expected activities, in order
  int expected_kind[$];
  int expected_bin[$];
  int expected_suppress[$];
  int expected_frame[$];
  int expected_held[$];
  int frames_expected = 0;
  int last_expected_kind = FRAME;
  int last_expected_suppress = 0;

  task automatic expect_frame(input int held);
    expected_kind.push_back(FRAME);
    expected_bin.push_back(0);
    expected_suppress.push_back(0);
    expected_frame.push_back(frames_expected);
    expected_held.push_back(held);
    frames_expected++;
    last_expected_kind = FRAME;
  endtask

  // A read with no frame since the last read finds every cell at its virtual ground, which the
  // bench predicts only when neither read suppressed, as a dark row
  task automatic expect_read(input int binned, input int suppressed, input int held);
    int frame;
    frame = (last_expected_kind == FRAME) ? frames_expected - 1 : -1;
    if (frame < 0 && (suppressed || last_expected_suppress))
      $fatal(1, "bench setup: both reads of one frame must run without SUPPRESS");
    expected_kind.push_back(READ);
    expected_bin.push_back(binned);
    expected_suppress.push_back(suppressed);
    expected_frame.push_back(frame);
    expected_held.push_back(held);
    last_expected_kind = READ;
    last_expected_suppress = suppressed;
  endtask

  // Column model state
  real stored[0:16];
  real vcf = 0.0;
  real p_level = VREF;
  real s_level = VREF + OTA_OFFSET;
  real integrated = 0.0;
  real signal = 0.0;
  real col_at_clamp = DARK_COL;
  real vbuf = VREF + BUFFER_OFFSET;

  // Activity state
  int frames_seen = 0;
  int transfers = 0;
  int active_kind = -1;
  int active_bin = 0;
  int active_suppress = 0;
  int active_frame = 0;
  int rows_seen = 0;
  int flip_seen = 0;
  int rows_checked = 0;
  int last_end_tick = -1000000;
  int last_frame_end_tick = -1000000;
  int quiet_ticks = 0;

  // Switch levels one tick before
  logic was_clamp = 1'b1, was_write = 1'b1, was_ref = 1'b1, was_fb = 1'b1, was_flip = 1'b0;
  logic was_az = 1'b1, was_oclamp = 1'b1, was_integ = 1'b0, was_read = 1'b0;
  logic [16:0] was_sel = '0;
  logic was_pixel_select = 1'b0, was_pixel_transfer = 1'b0, was_row_valid = 1'b0;

  // Break-before-make of one pair, both ways
  task automatic check_pair(input string first_name, input logic first, input logic first_before,
                            input string second_name, input logic second, input logic second_before);
    if (first && second) begin
      fail("apart", $sformatf("%s and %s closed together", first_name, second_name));
    end else begin
      if (second && !second_before && first_before)
        fail("gap", $sformatf("%s closed in the tick that %s opened", second_name, first_name));
      if (first && !first_before && second_before)
        fail("gap", $sformatf("%s closed in the tick that %s opened", first_name, second_name));
    end
  endtask

  task automatic check_switches();
    int closed;
    logic precharge;

    check_pair("ref", ref_gate, was_ref, "flip", flip, was_flip);
    check_pair("fb", fb, was_fb, "flip", flip, was_flip);
    check_pair("az", az, was_az, "integ", integ, was_integ);
    check_pair("oclamp", oclamp, was_oclamp, "integ", integ, was_integ);
    check_pair("write", write, was_write, "read", read, was_read);

    // One cell select at a time
    closed = $countones(sel);
    precharge = pixel_select && transfers == 0 && write && clamp && sel == 17'h10001;
    if (closed > 1 && !precharge)
      fail("one select", $sformatf("cell selects %b closed together", sel));

    // A cell select closes a tick after any other opens
    for (int k = 0; k <= DUMMY; k++) begin
      if (sel[k] && !was_sel[k]) begin
        for (int j = 0; j <= DUMMY; j++) begin
          if (j != k && was_sel[j] && !sel[j])
            fail("gap select", $sformatf("sel[%0d] closed in the tick that sel[%0d] opened", k, j));
        end
      end
    end
  endtask

  // Pixel, follower and memory writes
  task automatic model_frame_side();
    real col;

    if (pixel_select && pixel_reset) signal = 0.0;
    if (pixel_select && pixel_transfer && !was_pixel_transfer) begin
      if (transfers >= CELLS) fail("frame rows", "more than 16 transfers in one frame");
      signal = pixel_signal(frames_seen - 1, transfers);
      transfers++;
    end
    col = pixel_select ? DARK_COL - signal : 0.0;

    // G takes the clamp's injection as it opens, then follows COL through Cc
    if (clamp) begin
      col_at_clamp = col;
      vbuf = VREF + BUFFER_OFFSET;
    end else begin
      vbuf = VREF + BUFFER_OFFSET + CLAMP_INJECTION + (col - col_at_clamp);
    end

    if (write) begin
      for (int k = 0; k <= DUMMY; k++) begin
        if (sel[k]) stored[k] = vbuf;
      end
    end
  endtask

  // Reference, feedback and charge of the cells read
  task automatic model_read_side();
    real charge;
    logic loop_closed;

    if (ref_gate) p_level = VREF;
    else if (flip) p_level = VREF + vcf;

    loop_closed = az || fb || integ;
    if (loop_closed) s_level = p_level + OTA_OFFSET;

    if (az && fb) vcf = 0.0;
    if (az && oclamp && !integ) integrated = 0.0;

    // Charge of a cell read, in volts on a capacitor equal to Cm; without feedback it is lost
    if (read) begin
      for (int k = 0; k <= DUMMY; k++) begin
        if (sel[k]) begin
          charge = stored[k] - s_level;
          if (az || !loop_closed) begin
          end else if (fb && integ) begin
            vcf += charge / 2.0;
            integrated -= charge / 2.0;
          end else if (fb) begin
            vcf += charge;
          end else begin
            integrated -= charge;
          end
          stored[k] = s_level;
        end
      end
    end
  endtask

  // Predicted bus of the row or pair at ROW_VALID
  function automatic real predicted_bus(input int row_or_pair);
    real offset;
    real sum;
    if (active_frame < 0) return VOUT0;
    offset = active_suppress ? 0.0 : OTA_OFFSET - BUFFER_OFFSET - CLAMP_INJECTION;
    if (active_bin) begin
      sum = pixel_signal(active_frame, 2 * row_or_pair) + pixel_signal(active_frame, 2 * row_or_pair + 1);
      return VOUT0 + sum + 2.0 * offset;
    end
    return VOUT0 + pixel_signal(active_frame, row_or_pair) + offset;
  endfunction

  // A frame or a read begins
  task automatic activity_starts(input int kind);
    string name;
    name = (kind == FRAME) ? "frame" : "read";
    if (expected_kind.size() == 0) begin
      fail("order", $sformatf("a %s started that no request asked for", name));
      active_kind = kind;
      active_bin = 0;
      active_suppress = 0;
      active_frame = -1;
      return;
    end
    active_kind = kind;
    active_bin = expected_bin.pop_front();
    active_suppress = expected_suppress.pop_front();
    active_frame = expected_frame.pop_front();
    if (expected_held.pop_front() && tick - last_end_tick > HELD_START_TICKS)
      fail("held start", $sformatf("a held %s started %0d ticks after the last activity ended", name,
                                   tick - last_end_tick));
    if (expected_kind.pop_front() != kind)
      fail("order", $sformatf("a %s started where the other kind was due", name));
    if (kind == FRAME) begin
      $display("  %0d ns: frame %0d starts", $time * 10, frames_seen);
    end else begin
      $display("  %0d ns: read starts, bin %0d, suppress %0d", $time * 10, active_bin, active_suppress);
      if (tick - last_frame_end_tick < SETTLE_TICKS)
        fail("settle", $sformatf("read closed %0d ticks after the frame ended", tick - last_frame_end_tick));
    end
  endtask

  // Every clock, after the registered outputs have moved
  always @(negedge clk) begin
    tick++;
    if (rst_n) begin
      check_switches();

      // Frames
      if (pixel_select && !was_pixel_select) begin
        frames_seen++;
        transfers = 0;
        activity_starts(FRAME);
      end
      model_frame_side();
      if (!pixel_select && was_pixel_select) begin
        if (transfers != CELLS) fail("frame rows", $sformatf("frame ended after %0d transfers", transfers));
        last_end_tick = tick;
        last_frame_end_tick = tick;
        active_kind = -1;
      end

      // Reads
      if (read && !was_read) begin
        rows_seen = 0;
        flip_seen = 0;
        activity_starts(READ);
      end
      if (flip) flip_seen = 1;
      model_read_side();
      if (row_valid && !was_row_valid) begin
        if (!integ) begin
          fail("bus", "ROW_VALID with integ open");
        end else if (rows_seen >= (active_bin ? CELLS / 2 : CELLS)) begin
          fail("read rows", "ROW_VALID after the last row");
        end else if ((VOUT0 + integrated - predicted_bus(rows_seen)) ** 2 > TOLERANCE ** 2) begin
          fail("bus", $sformatf("row %0d reads %.6f V, predicted %.6f V", rows_seen, VOUT0 + integrated,
                                predicted_bus(rows_seen)));
        end
        rows_seen++;
        rows_checked++;
      end
      if (!read && was_read) begin
        if (rows_seen != (active_bin ? CELLS / 2 : CELLS))
          fail("read rows", $sformatf("read ended after %0d rows", rows_seen));
        if (flip_seen != active_suppress)
          fail("mode", $sformatf("flip %s in a read with suppress %0d", flip_seen ? "used" : "unused",
                                 active_suppress));
        $display("  %0d ns: read ends, %0d rows", $time * 10, rows_seen);
        last_end_tick = tick;
        active_kind = -1;
      end

      if (pixel_select || read) quiet_ticks = 0;
      else quiet_ticks++;
    end

    was_clamp = clamp;
    was_write = write;
    was_ref = ref_gate;
    was_fb = fb;
    was_flip = flip;
    was_az = az;
    was_oclamp = oclamp;
    was_integ = integ;
    was_read = read;
    was_sel = sel;
    was_pixel_select = pixel_select;
    was_pixel_transfer = pixel_transfer;
    was_row_valid = row_valid;
  end

  // Requests, driven a tick wide or more, with BIN and SUPPRESS turned over afterwards so that a
  // held read shows whether it kept the ones of its own edge
  task automatic request_frame(input int width);
    @(posedge clk) frame_start <= 1'b1;
    repeat (width) @(posedge clk);
    frame_start <= 1'b0;
  endtask

  task automatic request_read(input int binned, input int suppressed, input int width);
    @(posedge clk) begin
      read_start <= 1'b1;
      bin <= binned;
      suppress <= suppressed;
    end
    repeat (width) @(posedge clk);
    read_start <= 1'b0;
    bin <= !binned;
    suppress <= !suppressed;
  endtask

  task automatic request_both(input int binned, input int suppressed);
    @(posedge clk) begin
      frame_start <= 1'b1;
      read_start <= 1'b1;
      bin <= binned;
      suppress <= suppressed;
    end
    @(posedge clk) begin
      frame_start <= 1'b0;
      read_start <= 1'b0;
      bin <= !binned;
      suppress <= !suppressed;
    end
  endtask

  // Waits, each bounded by a tick count
  task automatic wait_ticks(input int ticks);
    repeat (ticks) @(posedge clk);
  endtask

  task automatic wait_frame(input int into);
    int waited = 0;
    while (!pixel_select && waited < SCENARIO_TICKS) begin
      @(posedge clk);
      waited++;
    end
    if (!pixel_select) fail("order", "no frame started");
    wait_ticks(into);
  endtask

  task automatic wait_read(input int into);
    int waited = 0;
    while (!read && waited < SCENARIO_TICKS) begin
      @(posedge clk);
      waited++;
    end
    if (!read) fail("order", "no read started");
    wait_ticks(into);
  endtask

  task automatic wait_frame_end(input int after);
    int waited = 0;
    while (pixel_select && waited < SCENARIO_TICKS) begin
      @(posedge clk);
      waited++;
    end
    wait_ticks(after);
  endtask

  // The scenario ends once the column has been quiet for QUIET_TICKS
  task automatic finish_scenario();
    int waited = 0;
    @(posedge clk);
    quiet_ticks = 0;
    while (quiet_ticks < QUIET_TICKS && waited < SCENARIO_TICKS) begin
      @(posedge clk);
      waited++;
    end
    if (quiet_ticks < QUIET_TICKS) fail("idle", "the sequencer did not return to IDLE");
    while (expected_kind.size() > 0) begin
      fail("order", $sformatf("a requested %s never ran", expected_kind[0] == FRAME ? "frame" : "read"));
      void'(expected_kind.pop_front());
      void'(expected_bin.pop_front());
      void'(expected_suppress.pop_front());
      void'(expected_frame.pop_front());
      void'(expected_held.pop_front());
    end
    $display("  %0d failures so far", failures);
  endtask

  task automatic announce(input string name);
    $display("%0d ns: %s", $time * 10, name);
  endtask

  initial begin
    if (dut.SETTLE_TICKS != SETTLE_TICKS)
      $fatal(1, "bench setup: the sequencer waits %0d ticks after a frame, the bench %0d", dut.SETTLE_TICKS,
             SETTLE_TICKS);
    for (int k = 0; k <= DUMMY; k++) stored[k] = 0.0;

    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    repeat (20) @(posedge clk);

    // Frame, then a read once the frame has ended, in each mode
    for (int mode = 0; mode < 4; mode++) begin
      announce($sformatf("frame and read, bin %0d, suppress %0d", mode % 2, mode / 2));
      expect_frame(0);
      expect_read(mode % 2, mode / 2, 0);
      request_frame(2);
      wait_frame(0);
      wait_frame_end(10);
      request_read(mode % 2, mode / 2, 2);
      finish_scenario();
    end

    announce("READ_START during a frame, the read follows the frame");
    expect_frame(0);
    expect_read(0, 1, 1);
    request_frame(2);
    wait_frame(400);
    request_read(0, 1, 2);
    finish_scenario();

    announce("FRAME_START during a read, the frame follows the read");
    expect_frame(0);
    expect_read(1, 1, 0);
    expect_frame(1);
    expect_read(0, 1, 0);
    request_frame(2);
    wait_frame_end(5);
    request_read(1, 1, 2);
    wait_read(300);
    request_frame(2);
    wait_frame(0);
    wait_frame_end(60);
    request_read(0, 1, 2);
    finish_scenario();

    announce("READ_START twice during a frame, one read keeps the first one's mode");
    expect_frame(0);
    expect_read(1, 1, 1);
    request_frame(2);
    wait_frame(200);
    request_read(1, 1, 2);
    wait_ticks(300);
    request_read(0, 0, 1);
    finish_scenario();

    announce("FRAME_START twice during a read, one frame follows");
    expect_frame(0);
    expect_read(0, 0, 0);
    expect_frame(1);
    request_frame(2);
    wait_frame_end(50);
    request_read(0, 0, 2);
    wait_read(100);
    request_frame(1);
    wait_ticks(200);
    request_frame(3);
    finish_scenario();

    announce("READ_START, then FRAME_START during a read, served in that order");
    expect_read(1, 0, 0);
    expect_read(0, 0, 1);
    expect_frame(1);
    expect_read(0, 1, 0);
    request_read(1, 0, 2);
    wait_read(100);
    request_read(0, 0, 2);
    wait_ticks(100);
    request_frame(2);
    wait_frame(0);
    wait_frame_end(0);
    request_read(0, 1, 2);
    finish_scenario();

    announce("FRAME_START, then READ_START during a read, served in that order");
    expect_frame(0);
    expect_read(1, 1, 0);
    expect_frame(1);
    expect_read(1, 0, 1);
    request_frame(2);
    wait_frame(0);
    wait_frame_end(0);
    request_read(1, 1, 2);
    wait_read(100);
    request_frame(2);
    wait_ticks(100);
    request_read(1, 0, 2);
    finish_scenario();

    announce("READ_START, then FRAME_START during a frame, served in that order");
    expect_frame(0);
    expect_read(1, 1, 1);
    expect_frame(1);
    expect_read(0, 0, 1);
    request_frame(2);
    wait_frame(300);
    request_read(1, 1, 2);
    wait_ticks(300);
    request_frame(2);
    wait_ticks(3000);
    request_read(0, 0, 2);
    finish_scenario();

    announce("FRAME_START, then READ_START during a frame, served in that order");
    expect_frame(0);
    expect_frame(1);
    expect_read(0, 1, 1);
    request_frame(2);
    wait_frame(300);
    request_frame(2);
    wait_ticks(300);
    request_read(0, 1, 2);
    finish_scenario();

    announce("both in one tick during a read, the frame first");
    expect_frame(0);
    expect_read(1, 0, 0);
    expect_frame(1);
    expect_read(1, 0, 1);
    request_frame(2);
    wait_frame(0);
    wait_frame_end(0);
    request_read(1, 0, 2);
    wait_read(50);
    request_both(1, 0);
    finish_scenario();

    announce("both in one tick while idle, the frame, then the read");
    expect_frame(0);
    expect_read(0, 1, 1);
    request_both(0, 1);
    finish_scenario();

    announce("RST_N in mid-frame clears a held read");
    expect_frame(0);
    request_frame(2);
    wait_frame(400);
    request_read(0, 1, 2);
    wait_ticks(100);
    rst_n <= 1'b0;
    wait_ticks(3);
    rst_n <= 1'b1;
    finish_scenario();

    announce("frame and read after the reset");
    expect_frame(0);
    expect_read(1, 1, 0);
    request_frame(2);
    wait_frame(0);
    wait_frame_end(20);
    request_read(1, 1, 2);
    finish_scenario();

    if (rows_checked == 0) fail("coverage", "no row was checked");
    $display("%0d rows checked", rows_checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
