// Sequencer bench with column models on one bus

`timescale 10ns / 10ns

// One column's sequencer and its column model
module column_tile #(
    parameter string NAME = "A",
    parameter int COLUMN = 0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic bin,
    input  logic suppress,
    input  logic frame_start,
    input  logic read_start,
    input  logic standby,
    output logic colsel,
    output logic read_done
);

  // Column levels in volts, Cm = Cint = Cf
  localparam real VREF = 1.9;
  localparam real VOUT0 = 0.7;
  localparam real BUFFER_OFFSET = 0.004;
  localparam real OTA_OFFSET = -0.0025;
  localparam real CLAMP_INJECTION = -0.0015;
  localparam real DARK_COL = 1.8;
  localparam real TOLERANCE = 1e-6;

  // A column asleep or still waking has no bias, so its follower and OTA hold no level
  localparam real COLD_LEVEL = 0.0;

  // Each column's rows sit this much above the column before, so that no row reads as another's
  localparam real COLUMN_STEP = 0.0003;

  localparam int CELLS = 16;
  localparam int DUMMY = 16;

  // The sequencer's own phase lengths, compared with it at the start
  localparam int SETTLE_TICKS = 40;
  localparam int OPEN_TICKS = 2;
  localparam int CLOSE_TICKS = 2;
  localparam int WAKE_TICKS = 250;

  // A request is sampled on the next clock edge, and its first outputs show a tick after that
  localparam int REQUEST_TICKS = 2;

  // A held read must follow the end of the one before within this, SETTLE included, and a held
  // frame within its wait of WAKE_TICKS and this margin
  localparam int HELD_START_TICKS = SETTLE_TICKS + 10;
  localparam int HELD_FRAME_TICKS = WAKE_TICKS + 10;

  // STANDBY sampled, write opened, then park and sleep closed
  localparam int SLEEP_ENTRY_TICKS = 3;

  // Ticks of read and colsel kept, enough for OPEN and CLOSE on either side of a tick
  localparam int HISTORY = OPEN_TICKS + CLOSE_TICKS + 2;

  localparam int FRAME = 0;
  localparam int READ = 1;

  logic clamp, write, ref_gate, fb, flip, az, oclamp, integ, read;
  logic [16:0] sel;
  logic pixel_select, pixel_reset, pixel_transfer, row_valid;
  logic sleep, park;

  sequencer dut (.*);

  int failures = 0;
  int tick = 0;

  task automatic fail(input string rule, input string what);
    failures++;
    $display("FAIL at %0d ns [%s] column %s, %s", $time * 10, rule, NAME, what);
  endtask

  // Pixel rows, a permutation of 16 levels whose binned pairs differ too, moved 1 mV a frame
  // Rotate the permutation five rows a column, so that neighbouring columns differ in every row
  function automatic real pixel_signal(input int frame, input int row);
    int level;
    case ((row + 5 * COLUMN) % CELLS)
      0: level = 0;    1: level = 11;   2: level = 8;    3: level = 14;
      4: level = 7;    5: level = 12;   6: level = 4;    7: level = 10;
      8: level = 15;   9: level = 5;    10: level = 2;   11: level = 13;
      12: level = 3;   13: level = 6;   14: level = 9;   default: level = 1;
    endcase
    return 0.02 + 0.06 * level + 0.001 * (frame % 8) + COLUMN_STEP * COLUMN;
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

  // Output node behind colsel, on VOUT0 through oclamp, on OUT through integ, else held by Cint
  real out_col = VOUT0;

  initial begin
    for (int k = 0; k <= DUMMY; k++) stored[k] = 0.0;
  end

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

  // Standby state
  // cold_until is the first tick in which outputs of a phase other than IDLE may show, WAKE_TICKS
  // after sleep falls or RST_N rises. A due request is one seen on the pins and not yet started.
  int cold_until = 0;
  int frame_due_tick = -1;
  int read_due_tick = -1;
  int frame_request_tick = -1000000;
  int read_request_tick = -1000000;
  int read_latency = -1;
  int awake_idle_ticks = 0;
  logic read_after_wake = 1'b0;
  logic [3:0] standby_history = '0;

  // Switch levels one tick before
  logic was_clamp = 1'b1, was_write = 1'b1, was_ref = 1'b1, was_fb = 1'b1, was_flip = 1'b0;
  logic was_az = 1'b1, was_oclamp = 1'b1, was_integ = 1'b0, was_read = 1'b0;
  logic [16:0] was_sel = '0;
  logic was_pixel_select = 1'b0, was_pixel_transfer = 1'b0, was_row_valid = 1'b0;
  logic was_sleep = 1'b0, was_park = 1'b0, was_colsel = 1'b0, was_rst_n = 1'b0;
  logic was_frame_start = 1'b0, was_read_start = 1'b0;

  // read and colsel over the last ticks, bit k from k ticks ago
  logic [HISTORY-1:0] read_history = '0;
  logic [HISTORY-1:0] colsel_history = '0;
  logic colsel_wrong = 1'b0;
  logic done_wrong = 1'b0;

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

  // A frame's preamble before its first row, with write open, where park and every select may close
  function automatic logic clearing();
    return pixel_select && pixel_reset && transfers == 0 && !write && !read;
  endfunction

  task automatic check_switches();
    int closed;
    logic precharge;

    check_pair("ref", ref_gate, was_ref, "flip", flip, was_flip);
    check_pair("fb", fb, was_fb, "flip", flip, was_flip);
    check_pair("az", az, was_az, "integ", integ, was_integ);
    check_pair("oclamp", oclamp, was_oclamp, "integ", integ, was_integ);
    check_pair("write", write, was_write, "read", read, was_read);
    check_pair("park", park, was_park, "write", write, was_write);

    // One cell select at a time
    closed = $countones(sel);
    precharge = pixel_select && transfers == 0 && write && clamp && sel == 17'h10001;
    if (closed > 1 && !precharge && !(clearing() && sel == '1))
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

  // Column select and READ_DONE against read
  // Judge colsel OPEN_TICKS late, once the read it belongs to has shown. It is due closed in every
  // tick that has read closed within OPEN_TICKS after it or CLOSE_TICKS before it, and READ_DONE is
  // due high in the one tick that ends CLOSE, CLOSE_TICKS after read opens. Count a failure once for
  // each run of wrong ticks.
  task automatic check_column_select();
    logic due;
    logic shown;
    logic done_due;

    due = |read_history[OPEN_TICKS+CLOSE_TICKS:0];
    shown = colsel_history[OPEN_TICKS];
    if (shown != due && !colsel_wrong)
      fail("colsel", $sformatf("colsel %s at %0d ns, %s a read's OPEN through CLOSE", shown ? "closed" : "open",
                               ($time - 2 * OPEN_TICKS) * 10, shown ? "outside" : "inside"));
    colsel_wrong = shown != due;

    done_due = read_history[CLOSE_TICKS+1] && !read_history[CLOSE_TICKS];
    if (read_done != done_due && !done_wrong)
      fail("read done", read_done ? "READ_DONE high where no read's CLOSE ends"
                                  : "a read's CLOSE ended without READ_DONE");
    done_wrong = read_done != done_due;
  endtask

  // Outputs at their IDLE levels, write, park, sleep and READ_DONE aside
  function automatic logic idle_levels();
    return clamp && ref_gate && fb && az && oclamp && !flip && !integ && !read && !colsel && sel == '0
        && !pixel_select && !pixel_reset && !pixel_transfer && !row_valid;
  endfunction

  function automatic logic cold();
    return sleep || tick < cold_until;
  endfunction

  // Sleep, wake and the wake count
  // standby_history bit k is STANDBY k ticks ago, so bit 2 is the level that the sequencer sampled
  // on the edge that set the outputs now on the pins. A request needs two ticks to keep the column
  // from sleep, one to be sampled and one to stop the entry.
  logic sleep_wrong = 1'b0;
  logic park_wrong = 1'b0;
  logic park_held = 1'b0;
  logic standby_wrong = 1'b0;
  logic wake_wrong = 1'b0;
  logic phase_wrong = 1'b0;

  task automatic check_standby();
    logic wrong;
    string what;

    // Sleep levels
    wrong = sleep && (!park || write || !idle_levels());
    if (wrong && !sleep_wrong) fail("sleep", "park open or an output off its sleep level while asleep");
    sleep_wrong = wrong;

    wrong = sleep && !standby_history[2];
    if (wrong && !standby_wrong) fail("sleep", "asleep although the sequencer sampled STANDBY low");
    standby_wrong = wrong;

    // Entry with nothing due or running
    if (sleep && !was_sleep) begin
      $display("  %0d ns: column %s falls asleep", $time * 10, NAME);
      if (active_kind != -1 || (frame_due_tick >= 0 && frame_due_tick <= tick - 2)
          || (read_due_tick >= 0 && read_due_tick <= tick - 2))
        fail("sleep", "fell asleep with a frame or a read due or running");
    end

    // Back to sleep once idle with STANDBY high
    if (!sleep && standby_history[0] && frame_due_tick < 0 && read_due_tick < 0 && active_kind == -1
        && idle_levels())
      awake_idle_ticks++;
    else
      awake_idle_ticks = 0;
    if (awake_idle_ticks == SLEEP_ENTRY_TICKS + 1)
      fail("sleep", $sformatf("idle with STANDBY high and nothing due, but awake after %0d ticks", awake_idle_ticks));

    // Wake count from the fall of sleep
    if (!sleep && was_sleep) begin
      cold_until = tick + WAKE_TICKS;
      $display("  %0d ns: column %s wakes, its wake count ends at %0d ns", $time * 10, NAME,
               ($time + WAKE_TICKS * 2) * 10);
    end

    // Park through the wake
    // Park closes with sleep and stays closed through the wake count that follows, all but its last two
    // ticks, or longer while a frame taken in the count restarts it. It is open before any other phase.
    if (sleep) park_held = 1'b1;
    wrong = 1'b0;
    what = "";
    if ((park || was_park) && clearing()) begin
      wrong = 1'b0;
    end else if (park && !sleep && !park_held) begin
      wrong = 1'b1;
      what = "park closed outside a sleep and its wake count";
    end else if (park && !sleep && tick >= cold_until - 2 && frame_due_tick < 0) begin
      wrong = 1'b1;
      what = "park still closed in the last two ticks of the wake count";
    end else if (!park && was_park && !sleep && tick < cold_until - 2) begin
      wrong = 1'b1;
      what = $sformatf("park opened %0d ticks before the wake count ends", cold_until - tick);
    end else if ((park || was_park) && !idle_levels()) begin
      wrong = 1'b1;
      what = "a phase other than IDLE with park closed in this tick or the one before";
    end
    if (wrong && !park_wrong) fail("park", what);
    park_wrong = wrong;
    if (!park) park_held = 1'b0;

    // Nothing but IDLE while asleep or waking
    wrong = cold() && !idle_levels();
    what = $sformatf("%0d ticks before the wake count ends", cold_until - tick);
    if (sleep) what = "while asleep";
    if (wrong && !wake_wrong) fail("wake", {"outputs of a phase other than IDLE ", what});
    wake_wrong = wrong;

    // The phase now in the sequencer shows on the pins a tick later
    wrong = (sleep || tick + 1 < cold_until) && dut.phase != dut.IDLE;
    what = sleep ? "asleep" : "the wake count runs";
    if (wrong && !phase_wrong) fail("wake", $sformatf("phase %s runs while %s", dut.phase.name(), what));
    phase_wrong = wrong;
  endtask

  // Requests on the pins, due until their frame or read starts
  // A read asked of an idle column that sleeps or wakes must start as its wake count ends
  task automatic note_requests();
    if (frame_start && !was_frame_start) begin
      frame_request_tick = tick;
      if (frame_due_tick < 0) frame_due_tick = tick;
    end
    if (read_start && !was_read_start) begin
      read_request_tick = tick;
      if (read_due_tick < 0) begin
        read_due_tick = tick;
        read_after_wake = (sleep || tick + REQUEST_TICKS < cold_until) && active_kind == -1 && frame_due_tick < 0
            && !colsel;
      end
    end
    was_frame_start = frame_start;
    was_read_start = read_start;
  endtask

  // A read closes colsel
  task automatic read_opens();
    read_latency = tick - read_request_tick;
    if (read_after_wake && tick != cold_until)
      fail("wake", $sformatf("a read asked during sleep or the wake count started %0d ticks after the count ended",
                             tick - cold_until));
    read_after_wake = 1'b0;
    read_due_tick = -1;
  endtask

  // Clear of every cell in the preamble
  // Each frame must close park and all 17 selects together, with write open, before its first row
  logic cleared = 1'b0;

  task automatic check_clear();
    if (pixel_select && !was_pixel_select) cleared = 1'b0;
    if (clearing() && park && sel == '1) cleared = 1'b1;
    if (pixel_transfer && !was_pixel_transfer && transfers == 0 && !cleared)
      fail("clear", "a frame's first row began without the clear of every cell through park");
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
    if (cold()) vbuf = COLD_LEVEL;

    if (write) begin
      for (int k = 0; k <= DUMMY; k++) begin
        if (sel[k]) stored[k] = vbuf;
      end
    end
    if (park) begin
      for (int k = 0; k <= DUMMY; k++) begin
        if (sel[k]) stored[k] = VREF;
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
    if (cold()) s_level = COLD_LEVEL;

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
    int held;
    int waited;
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
    held = expected_held.pop_front();
    if (held && tick - last_end_tick > (kind == FRAME ? HELD_FRAME_TICKS : HELD_START_TICKS))
      fail("held start", $sformatf("a held %s started %0d ticks after the last activity ended", name,
                                   tick - last_end_tick));

    // Every frame waits WAKE_TICKS from the tick that it is taken, asleep or awake
    if (kind == FRAME && held && tick - last_end_tick < WAKE_TICKS)
      fail("frame latency", $sformatf("a held frame started %0d ticks after the last activity ended, within WAKE_TICKS",
                                      tick - last_end_tick));
    waited = tick - frame_request_tick - REQUEST_TICKS;
    if (kind == FRAME && !held && waited != WAKE_TICKS)
      fail("frame latency", $sformatf("a frame started %0d ticks after its FRAME_START was taken, not WAKE_TICKS",
                                      waited));
    if (expected_kind.pop_front() != kind)
      fail("order", $sformatf("a %s started where the other kind was due", name));
    if (kind == FRAME) begin
      $display("  %0d ns: column %s, frame %0d starts", $time * 10, NAME, frames_seen);
    end else begin
      $display("  %0d ns: column %s, read starts, bin %0d, suppress %0d", $time * 10, NAME, active_bin,
               active_suppress);
      if (tick - last_frame_end_tick < SETTLE_TICKS)
        fail("settle", $sformatf("read closed %0d ticks after the frame ended", tick - last_frame_end_tick));
    end
  endtask

  // Every clock, once the registered outputs have moved, up to the output node
  task automatic advance();
    tick++;
    standby_history = {standby_history[2:0], standby};
    if (!rst_n) begin
      read_history = '0;
      colsel_history = '0;
      colsel_wrong = 1'b0;
      done_wrong = 1'b0;
      active_kind = -1;
      frame_due_tick = -1;
      read_due_tick = -1;
      read_after_wake = 1'b0;
      awake_idle_ticks = 0;
    end else begin
      // RST_N loads the wake count, which runs from the first clock edge after the release
      if (!was_rst_n) cold_until = tick + 1 + WAKE_TICKS;

      read_history = {read_history[HISTORY-2:0], read};
      colsel_history = {colsel_history[HISTORY-2:0], colsel};
      check_switches();
      check_column_select();
      check_standby();
      note_requests();
      if (colsel && !was_colsel) read_opens();

      // Frames
      if (pixel_select && !was_pixel_select) begin
        frames_seen++;
        transfers = 0;
        frame_due_tick = -1;
        activity_starts(FRAME);
      end
      check_clear();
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
    end

    if (integ) out_col = VOUT0 + integrated;
    else if (oclamp) out_col = VOUT0;
    was_rst_n = rst_n;
  endtask

  // Every clock, once the bus is known
  task automatic observe(input real bus);
    if (rst_n) begin
      if (row_valid && !was_row_valid) begin
        if (!integ) begin
          fail("bus", "ROW_VALID with integ open");
        end else if (!colsel) begin
          fail("bus", "ROW_VALID with colsel open");
        end else if (rows_seen >= (active_bin ? CELLS / 2 : CELLS)) begin
          fail("read rows", "ROW_VALID after the last row");
        end else if ((bus - predicted_bus(rows_seen)) ** 2 > TOLERANCE ** 2) begin
          fail("bus", $sformatf("row %0d reads %.6f V, predicted %.6f V", rows_seen, bus,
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
        $display("  %0d ns: column %s, read ends, %0d rows", $time * 10, NAME, rows_seen);
        last_end_tick = tick;
        active_kind = -1;
      end

      if (pixel_select || read || colsel) quiet_ticks = 0;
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
    was_sleep = sleep;
    was_park = park;
    was_colsel = colsel;
  endtask

  // Requests that never ran, at the end of a scenario
  task automatic drain_expected();
    while (expected_kind.size() > 0) begin
      fail("order", $sformatf("a requested %s never ran", expected_kind[0] == FRAME ? "frame" : "read"));
      void'(expected_kind.pop_front());
      void'(expected_bin.pop_front());
      void'(expected_suppress.pop_front());
      void'(expected_frame.pop_front());
      void'(expected_held.pop_front());
    end
  endtask

endmodule

// Two columns on one bus, with the array controller's hand-over
module sequencer_tb;

  localparam real VOUT0 = 0.7;
  localparam int WAKE_TICKS = 250;

  // Ticks without a frame or a read that end a scenario, longer than any wait inside one
  localparam int QUIET_TICKS = WAKE_TICKS + 100;
  localparam int SCENARIO_TICKS = 12000;

  // A woken column's READ_START on the edge after READ_DONE, and its colsel a tick later
  localparam int HAND_OVER_TICKS = 2;

  // Bench pins
  // Column A takes every request of the bench, column B its frames and the controller's READ_START
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bin = 1'b0;
  logic suppress = 1'b0;
  logic frame_start = 1'b0;
  logic read_start = 1'b0;
  logic bin_b = 1'b0;
  logic suppress_b = 1'b0;
  logic frame_start_b = 1'b0;
  logic hand_over = 1'b0;
  logic colsel_a, colsel_b, read_done_a, read_done_b;
  logic standby_a = 1'b0;
  logic standby_b = 1'b0;
  logic controller = 1'b0;
  logic in_step = 1'b0;

  // Controller
  // Give B its READ_START on A's READ_DONE, with no register between, the tightest hand-over
  logic read_start_b;
  assign read_start_b = hand_over && read_done_a;

  column_tile #(.NAME("A"), .COLUMN(0)) column_a (
      .clk, .rst_n, .bin, .suppress, .frame_start, .read_start, .standby(standby_a), .colsel(colsel_a),
      .read_done(read_done_a));
  column_tile #(.NAME("B"), .COLUMN(1)) column_b (
      .clk, .rst_n, .bin(bin_b), .suppress(suppress_b), .frame_start(frame_start_b), .read_start(read_start_b),
      .standby(standby_b), .colsel(colsel_b), .read_done(read_done_b));

  // Standby of the array's controller
  // Wake B at A's first ROW_VALID, so that its wake ends long before A's READ_DONE and draws no
  // current in A's S2, and let each column sleep from its own READ_DONE
  always @(posedge clk) begin
    if (controller) begin
      if (column_a.row_valid) standby_b <= 1'b0;
      if (read_done_a) standby_a <= 1'b1;
      if (read_done_b) standby_b <= 1'b1;
    end
  end

  always #1 clk = !clk;

  int failures = 0;

  task automatic fail(input string rule, input string what);
    failures++;
    $display("FAIL at %0d ns [%s] %s", $time * 10, rule, what);
  endtask

  // Bus
  // The closed column's output node drives it, and with both columns open it holds its level
  real bus = VOUT0;
  logic was_colsel_a = 1'b0, was_colsel_b = 1'b0;

  always @(negedge clk) begin
    column_a.advance();
    column_b.advance();

    // One column on the bus, each closing a tick after the other opens
    if (rst_n) begin
      if (colsel_a && colsel_b) begin
        if (!(was_colsel_a && was_colsel_b)) fail("one colsel", "colsel of A and B closed together");
      end else if (colsel_a && !was_colsel_a && was_colsel_b) begin
        fail("one colsel", "colsel of A closed in the tick that B's opened");
      end else if (colsel_b && !was_colsel_b && was_colsel_a) begin
        fail("one colsel", "colsel of B closed in the tick that A's opened");
      end
    end

    // Two closed outputs fight, and the bus takes neither's level
    if (colsel_a && colsel_b) bus = (column_a.out_col + column_b.out_col) / 2.0;
    else if (colsel_a) bus = column_a.out_col;
    else if (colsel_b) bus = column_b.out_col;

    // Both columns write a frame given in one tick in the same ticks, whatever their sleep
    if (in_step && rst_n && (column_a.pixel_select || column_b.pixel_select)) begin
      if (column_a.pixel_select != column_b.pixel_select || column_a.pixel_reset != column_b.pixel_reset
          || column_a.pixel_transfer != column_b.pixel_transfer)
        fail("in step", "pixel row timing of A and B differs");
      if (column_a.clamp != column_b.clamp || column_a.write != column_b.write || column_a.sel != column_b.sel)
        fail("in step", $sformatf("clamp, write or selects of A (%b %b %b) and B (%b %b %b) differ", column_a.clamp,
                                  column_a.write, column_a.sel, column_b.clamp, column_b.write, column_b.sel));
    end

    column_a.observe(bus);
    column_b.observe(bus);
    was_colsel_a = colsel_a;
    was_colsel_b = colsel_b;
  end

  // Requests to A, driven a tick wide or more, with BIN and SUPPRESS turned over afterwards so that
  // a held read shows whether it kept the ones of its own edge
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

  // FRAME_START to both columns in one tick, as the array writes every column at once
  task automatic request_frames();
    @(posedge clk) begin
      frame_start <= 1'b1;
      frame_start_b <= 1'b1;
      in_step <= 1'b1;
    end
    repeat (2) @(posedge clk);
    frame_start <= 1'b0;
    frame_start_b <= 1'b0;
  endtask

  // Waits on column A, each bounded by a tick count
  task automatic wait_ticks(input int ticks);
    repeat (ticks) @(posedge clk);
  endtask

  task automatic wait_frame(input int into);
    int waited = 0;
    while (!column_a.pixel_select && waited < SCENARIO_TICKS) begin
      @(posedge clk);
      waited++;
    end
    if (!column_a.pixel_select) fail("order", "no frame started in column A");
    wait_ticks(into);
  endtask

  task automatic wait_read(input int into);
    int waited = 0;
    while (!column_a.read && waited < SCENARIO_TICKS) begin
      @(posedge clk);
      waited++;
    end
    if (!column_a.read) fail("order", "no read started in column A");
    wait_ticks(into);
  endtask

  task automatic wait_frame_end(input int after);
    int waited = 0;
    while (column_a.pixel_select && waited < SCENARIO_TICKS) begin
      @(posedge clk);
      waited++;
    end
    wait_ticks(after);
  endtask

  // The scenario ends once both columns have been quiet for QUIET_TICKS
  task automatic finish_scenario();
    int waited = 0;
    @(posedge clk);
    column_a.quiet_ticks = 0;
    column_b.quiet_ticks = 0;
    while ((column_a.quiet_ticks < QUIET_TICKS || column_b.quiet_ticks < QUIET_TICKS) && waited < SCENARIO_TICKS)
    begin
      @(posedge clk);
      waited++;
    end
    if (column_a.quiet_ticks < QUIET_TICKS) fail("idle", "sequencer A did not return to IDLE");
    if (column_b.quiet_ticks < QUIET_TICKS) fail("idle", "sequencer B did not return to IDLE");
    column_a.drain_expected();
    column_b.drain_expected();
    in_step <= 1'b0;
    $display("  %0d failures so far", failures + column_a.failures + column_b.failures);
  endtask

  task automatic announce(input string name);
    $display("%0d ns: %s", $time * 10, name);
  endtask

  // Both columns write a frame, A reads once idle ticks have passed after it, and B reads on A's
  // READ_DONE
  task automatic hand_over_frame(input int bin_first, input int suppress_first, input int bin_second,
                                 input int suppress_second, input int idle);
    announce($sformatf("two columns, A reads %0d ticks after the frame with bin %0d, suppress %0d, B on A's READ_DONE with bin %0d, suppress %0d",
                       idle, bin_first, suppress_first, bin_second, suppress_second));
    frame_and_hand_over(bin_first, suppress_first, bin_second, suppress_second, idle, 1'b0);
    hand_over <= 1'b0;
  endtask

  // One frame into both columns, A's read after idle ticks, and B's on A's READ_DONE
  // With with_controller, the array's controller also drives STANDBY around the hand-over
  task automatic frame_and_hand_over(input int bin_first, input int suppress_first, input int bin_second,
                                     input int suppress_second, input int idle, input logic with_controller);
    column_a.expect_frame(0);
    column_a.expect_read(bin_first, suppress_first, 0);
    column_b.expect_frame(0);
    column_b.expect_read(bin_second, suppress_second, 0);
    @(posedge clk) begin
      bin_b <= bin_second;
      suppress_b <= suppress_second;
      hand_over <= 1'b1;
      controller <= with_controller;
    end
    request_frames();
    wait_frame(0);
    wait_frame_end(idle);
    request_read(bin_first, suppress_first, 2);
    finish_scenario();
  endtask

  // STANDBY of both columns, set on one clock edge
  task automatic set_standby(input logic first, input logic second);
    @(posedge clk) begin
      standby_a <= first;
      standby_b <= second;
    end
  endtask

  task automatic wait_asleep(input logic first, input logic second);
    int waited = 0;
    while (((first && !column_a.sleep) || (second && !column_b.sleep)) && waited < SCENARIO_TICKS) begin
      @(posedge clk);
      waited++;
    end
    if (first && !column_a.sleep) column_a.fail("sleep", "never fell asleep with STANDBY high");
    if (second && !column_b.sleep) column_b.fail("sleep", "never fell asleep with STANDBY high");
  endtask

  // The array's controller with standby
  // Both columns take one FRAME_START from the sleep states given, A reads, the controller wakes B
  // at A's first ROW_VALID, B reads on A's READ_DONE with no wait, and each column sleeps again
  // from its own READ_DONE
  task automatic standby_hand_over(input logic asleep_first, input logic asleep_second, input int bin_first,
                                   input int suppress_first, input int bin_second, input int suppress_second,
                                   input int idle);
    string state_first, state_second;
    state_first = asleep_first ? "asleep" : "awake";
    state_second = asleep_second ? "asleep" : "awake";
    announce($sformatf("controller with standby, A %s and B %s at FRAME_START, A reads %0d ticks after the frame with bin %0d, suppress %0d, B on A's READ_DONE with bin %0d, suppress %0d",
                       state_first, state_second, idle, bin_first, suppress_first, bin_second, suppress_second));
    set_standby(asleep_first, asleep_second);
    wait_asleep(asleep_first, asleep_second);
    frame_and_hand_over(bin_first, suppress_first, bin_second, suppress_second, idle, 1'b1);

    // B woken ahead reads at once, and both sleep again
    if (column_b.read_latency != HAND_OVER_TICKS)
      column_b.fail("wake", $sformatf("read started %0d ticks after READ_START, an awake column's after %0d",
                                      column_b.read_latency, HAND_OVER_TICKS));
    if (!column_a.sleep) column_a.fail("sleep", "awake after the hand-over, with STANDBY raised at READ_DONE");
    if (!column_b.sleep) column_b.fail("sleep", "awake after the hand-over, with STANDBY raised at READ_DONE");
    hand_over <= 1'b0;
    controller <= 1'b0;
  endtask

  initial begin
    if (column_a.dut.SETTLE_TICKS != column_a.SETTLE_TICKS || column_a.dut.OPEN_TICKS != column_a.OPEN_TICKS
        || column_a.dut.CLOSE_TICKS != column_a.CLOSE_TICKS)
      $fatal(1, "bench setup: the sequencer's SETTLE, OPEN and CLOSE take %0d, %0d and %0d ticks, the bench's %0d, %0d and %0d",
             column_a.dut.SETTLE_TICKS, column_a.dut.OPEN_TICKS, column_a.dut.CLOSE_TICKS,
             column_a.SETTLE_TICKS, column_a.OPEN_TICKS, column_a.CLOSE_TICKS);
    if (column_a.dut.WAKE_TICKS != column_a.WAKE_TICKS || column_a.dut.WAKE_TICKS != WAKE_TICKS)
      $fatal(1, "bench setup: the sequencer's wake takes %0d ticks, the bench's %0d", column_a.dut.WAKE_TICKS,
             WAKE_TICKS);

    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    repeat (20) @(posedge clk);

    // Frame, then a read once the frame has ended, in each mode
    for (int mode = 0; mode < 4; mode++) begin
      announce($sformatf("frame and read, bin %0d, suppress %0d", mode % 2, mode / 2));
      column_a.expect_frame(0);
      column_a.expect_read(mode % 2, mode / 2, 0);
      request_frame(2);
      wait_frame(0);
      wait_frame_end(10);
      request_read(mode % 2, mode / 2, 2);
      finish_scenario();
    end

    announce("READ_START during a frame, the read follows the frame");
    column_a.expect_frame(0);
    column_a.expect_read(0, 1, 1);
    request_frame(2);
    wait_frame(400);
    request_read(0, 1, 2);
    finish_scenario();

    announce("FRAME_START during a read, the frame follows the read");
    column_a.expect_frame(0);
    column_a.expect_read(1, 1, 0);
    column_a.expect_frame(1);
    column_a.expect_read(0, 1, 0);
    request_frame(2);
    wait_frame(0);
    wait_frame_end(5);
    request_read(1, 1, 2);
    wait_read(300);
    request_frame(2);
    wait_frame(0);
    wait_frame_end(60);
    request_read(0, 1, 2);
    finish_scenario();

    announce("READ_START twice during a frame, one read keeps the first one's mode");
    column_a.expect_frame(0);
    column_a.expect_read(1, 1, 1);
    request_frame(2);
    wait_frame(200);
    request_read(1, 1, 2);
    wait_ticks(300);
    request_read(0, 0, 1);
    finish_scenario();

    announce("FRAME_START twice during a read, one frame follows");
    column_a.expect_frame(0);
    column_a.expect_read(0, 0, 0);
    column_a.expect_frame(1);
    request_frame(2);
    wait_frame(0);
    wait_frame_end(50);
    request_read(0, 0, 2);
    wait_read(100);
    request_frame(1);
    wait_ticks(200);
    request_frame(3);
    finish_scenario();

    announce("READ_START, then FRAME_START during a read, served in that order");
    column_a.expect_read(1, 0, 0);
    column_a.expect_read(0, 0, 1);
    column_a.expect_frame(1);
    column_a.expect_read(0, 1, 0);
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
    column_a.expect_frame(0);
    column_a.expect_read(1, 1, 0);
    column_a.expect_frame(1);
    column_a.expect_read(1, 0, 1);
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
    column_a.expect_frame(0);
    column_a.expect_read(1, 1, 1);
    column_a.expect_frame(1);
    column_a.expect_read(0, 0, 1);
    request_frame(2);
    wait_frame(300);
    request_read(1, 1, 2);
    wait_ticks(300);
    request_frame(2);
    wait_ticks(3000);
    request_read(0, 0, 2);
    finish_scenario();

    announce("FRAME_START, then READ_START during a frame, served in that order");
    column_a.expect_frame(0);
    column_a.expect_frame(1);
    column_a.expect_read(0, 1, 1);
    request_frame(2);
    wait_frame(300);
    request_frame(2);
    wait_ticks(300);
    request_read(0, 1, 2);
    finish_scenario();

    announce("both in one tick during a read, the frame first");
    column_a.expect_frame(0);
    column_a.expect_read(1, 0, 0);
    column_a.expect_frame(1);
    column_a.expect_read(1, 0, 1);
    request_frame(2);
    wait_frame(0);
    wait_frame_end(0);
    request_read(1, 0, 2);
    wait_read(50);
    request_both(1, 0);
    finish_scenario();

    announce("both in one tick while idle, the frame, then the read");
    column_a.expect_frame(0);
    column_a.expect_read(0, 1, 1);
    request_both(0, 1);
    finish_scenario();

    // Hand-over after a read that waits out SETTLE, and after one that starts at once
    hand_over_frame(0, 1, 1, 1, 0);
    hand_over_frame(1, 0, 0, 0, 100);
    hand_over_frame(1, 1, 0, 1, 20);

    announce("RST_N in mid-frame clears a held read");
    column_a.expect_frame(0);
    request_frame(2);
    wait_frame(400);
    request_read(0, 1, 2);
    wait_ticks(100);
    rst_n <= 1'b0;
    wait_ticks(3);
    rst_n <= 1'b1;
    finish_scenario();

    announce("frame and read after the reset");
    column_a.expect_frame(0);
    column_a.expect_read(1, 1, 0);
    request_frame(2);
    wait_frame(0);
    wait_frame_end(20);
    request_read(1, 1, 2);
    finish_scenario();

    // Hand-over with standby from each pair of sleep states at FRAME_START
    standby_hand_over(1'b1, 1'b0, 0, 1, 1, 1, 20);
    standby_hand_over(1'b0, 1'b1, 1, 0, 0, 1, 0);
    standby_hand_over(1'b1, 1'b1, 1, 1, 0, 0, 100);

    announce("STANDBY falls, READ_START during the wake count, the read waits out the rest");
    column_a.expect_frame(0);
    column_a.expect_read(0, 0, 0);
    request_frame(2);
    wait_frame(0);
    wait_frame_end(0);
    wait_asleep(1'b1, 1'b1);
    set_standby(1'b0, 1'b1);
    wait_ticks(100);
    request_read(0, 0, 2);
    finish_scenario();

    announce("STANDBY falls, FRAME_START during the wake count, the frame still waits WAKE_TICKS");
    column_a.expect_frame(0);
    set_standby(1'b0, 1'b1);
    wait_ticks(100);
    request_frame(2);
    finish_scenario();

    announce("READ_START while asleep, then FRAME_START during its wake, served in that order");
    set_standby(1'b1, 1'b1);
    wait_asleep(1'b1, 1'b1);
    column_a.expect_read(0, 0, 0);
    column_a.expect_frame(1);
    request_read(0, 0, 2);
    wait_ticks(100);
    request_frame(2);
    finish_scenario();

    // A request sampled in the tick after STANDBY keeps the column awake, as sleep has not yet risen
    announce("FRAME_START, then READ_START, each in the tick that A starts to fall asleep");
    column_a.expect_frame(0);
    column_a.expect_read(1, 0, 0);
    set_standby(1'b0, 1'b1);
    wait_ticks(WAKE_TICKS + 10);
    @(posedge clk) standby_a <= 1'b1;
    request_frame(2);
    wait_frame(0);
    wait_frame_end(0);
    set_standby(1'b0, 1'b1);
    wait_ticks(WAKE_TICKS + 10);
    @(posedge clk) standby_a <= 1'b1;
    request_read(1, 0, 2);
    finish_scenario();
    if (column_a.read_latency != HAND_OVER_TICKS)
      column_a.fail("wake", $sformatf("read started %0d ticks after READ_START, an awake column's after %0d",
                                      column_a.read_latency, HAND_OVER_TICKS));

    // The read finds the cells that the last read left at the virtual ground
    announce("RST_N while both columns sleep, READ_START of A right after it, then a frame into both and a read of A");
    wait_asleep(1'b1, 1'b1);
    column_a.expect_read(0, 0, 0);
    rst_n <= 1'b0;
    wait_ticks(3);
    rst_n <= 1'b1;
    request_read(0, 0, 2);
    finish_scenario();
    wait_asleep(1'b1, 1'b1);
    column_a.expect_frame(0);
    column_a.expect_read(0, 1, 0);
    column_b.expect_frame(0);
    request_frames();
    wait_frame(0);
    wait_frame_end(10);
    request_read(0, 1, 2);
    finish_scenario();

    if (column_a.rows_checked == 0) fail("coverage", "no row of column A was checked");
    if (column_b.rows_checked == 0) fail("coverage", "no row of column B was checked");
    $display("%0d rows checked in column A, %0d in column B", column_a.rows_checked, column_b.rows_checked);
    $display("failures = %0d", failures + column_a.failures + column_b.failures);
    $finish;
  end

endmodule
