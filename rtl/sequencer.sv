// Column sequencer

// Whole ticks of 10 ns: ngspice may step back by up to one SPICE step, and the
// Icarus shim accepts that only within one tick of the Verilog time precision.
// The shim also rounds each input's time down to these ticks, so a bench must keep
// its clock edges off the 10 ns grid (benches/column.sp puts them 5 ns past it).
`timescale 10ns / 10ns

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bin,
    input  logic        suppress,
    input  logic        frame_start,
    input  logic        read_start,
    input  logic        standby,
    output logic        clamp,
    output logic        write,
    output logic        ref_gate,
    output logic        fb,
    output logic        flip,
    output logic        az,
    output logic        oclamp,
    output logic        integ,
    output logic        read,
    output logic        colsel,
    output logic [16:0] sel,
    output logic        pixel_select,
    output logic        pixel_reset,
    output logic        pixel_transfer,
    output logic        row_valid,
    output logic        read_done,
    output logic        sleep,
    output logic        park
);

  // Phase lengths in 20 ns ticks
  localparam int PREAMBLE_TICKS = 150;
  localparam int ROW_TICKS = 100;
  localparam int OPEN_TICKS = 2;
  localparam int S1_TICKS = 15;
  localparam int S2_TICKS = 20;
  localparam int S3_TICKS = 3;
  localparam int RESET_TICKS = 15;
  localparam int INTEGRATE_TICKS = 25;
  localparam int HOLD_TICKS = 20;
  localparam int CLOSE_TICKS = 2;
  localparam int SETTLE_TICKS = 40;
  localparam int WAKE_TICKS = 250;
  localparam int DUMMY = 16;
  localparam int LAST_ROW = 15;

  // Preamble timing
  // Bring every cell and the dummy to VREF through park before the first row, with write open, so
  // that each row's precharge steps its cell by millivolts only. A cell that power-up left at 0 V
  // would step by 1.9 V, which couples onto the neighbours already written.
  localparam int CLEAR_START = 1;
  localparam int CLEAR_SELECT_END = 100;
  localparam int CLEAR_END = 101;

  // Frame-transfer row timing
  // Precharge the cell to VD while the clamp holds G, because the follower can only pull a
  // low cell up with its 12 uA source, and pulls down fast
  localparam int PIXEL_RESET_END = 20;
  localparam int PRECHARGE_START = 2;
  localparam int PRECHARGE_END = 45;
  localparam int CLAMP_END = 50;
  localparam int DUMMY_START = 52;
  localparam int DUMMY_SELECT_END = 61;
  localparam int DUMMY_END = 62;
  localparam int TRANSFER_START = 63;
  localparam int TRANSFER_END = 73;
  localparam int WRITE_START = 86;
  localparam int SELECT_END = 98;
  localparam int WRITE_END = 99;

  // Read edges, in ticks into their phase
  // Close the dummy only after az has opened, and flip only after fb and ref have
  localparam int S2_DUMMY_START = 1;
  localparam int S3_FLIP_START = 1;
  localparam int RESET_AZ_START = 1;
  localparam int INTEG_START = 1;
  localparam int CELL_START = 2;
  localparam int SECOND_CELL_START = 1;
  localparam int CLOSE_REF_START = 1;

  typedef enum logic [3:0] {
    IDLE,
    PREAMBLE,
    TRANSFER_ROW,
    SETTLE,
    OPEN,
    S1,
    S2,
    S3,
    ROW_RESET,
    INTEGRATE_FIRST,
    INTEGRATE_SECOND,
    HOLD,
    CLOSE
  } phase_t;

  // Standby states, all in IDLE
  // Open write a tick before park and sleep close. Keep park closed and write open through the wake
  // count that follows a sleep, because the follower's bias is still coming up and would drag MLINE
  // off VREF. Open park two ticks before the count ends and close write a tick after, so that park
  // never holds MLINE at VREF against the follower.
  typedef enum logic [1:0] {
    AWAKE,
    FALLING_ASLEEP,
    ASLEEP,
    WAKING
  } rest_t;

  phase_t phase;
  rest_t rest;
  logic cold;
  logic frame_taken;
  logic [7:0] tick;
  logic [3:0] row;
  logic binned;
  logic suppressed;
  logic [7:0] quiet;

  // Phase lengths and order
  logic [7:0] last_tick;
  phase_t following;

  always_comb begin
    last_tick = '0;
    following = IDLE;
    case (phase)
      PREAMBLE: begin
        last_tick = PREAMBLE_TICKS - 1;
        following = TRANSFER_ROW;
      end

      TRANSFER_ROW: begin
        last_tick = ROW_TICKS - 1;
        if (row != LAST_ROW) following = TRANSFER_ROW;
      end

      OPEN: begin
        last_tick = OPEN_TICKS - 1;
        if (suppressed) following = S1;
        else following = ROW_RESET;
      end

      S1: begin
        last_tick = S1_TICKS - 1;
        following = S2;
      end

      S2: begin
        last_tick = S2_TICKS - 1;
        following = S3;
      end

      S3: begin
        last_tick = S3_TICKS - 1;
        following = ROW_RESET;
      end

      ROW_RESET: begin
        last_tick = RESET_TICKS - 1;
        following = INTEGRATE_FIRST;
      end

      INTEGRATE_FIRST: begin
        last_tick = INTEGRATE_TICKS - 1;
        if (binned) following = INTEGRATE_SECOND;
        else following = HOLD;
      end

      INTEGRATE_SECOND: begin
        last_tick = INTEGRATE_TICKS - 1;
        following = HOLD;
      end

      HOLD: begin
        last_tick = HOLD_TICKS - 1;
        if (row + {3'd0, binned} == LAST_ROW) following = CLOSE;
        else following = ROW_RESET;
      end

      CLOSE: last_tick = CLOSE_TICKS - 1;

      default: ;
    endcase
  end

  // Quiet ticks since the last frame
  // The pixel's deselect at the end of a frame slews COL down by up to 1 V under the column
  // load, and with the clamp closed that current pulls VCLP and VREF low for about 0.8 us.
  // S2 stores VREF on Cf, so a read waits in SETTLE until the column has been quiet this long.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) quiet <= '0;
    else if (phase == PREAMBLE || phase == TRANSFER_ROW) quiet <= '0;
    else if (quiet != SETTLE_TICKS) quiet <= quiet + 8'd1;
  end

  // Start requests
  // Hold a FRAME_START or READ_START that comes while a frame or a read runs, rather than drop it,
  // and serve it once the sequencer is back in IDLE. One request of each kind waits, a repeat merges
  // into it, and a held read keeps the BIN and SUPPRESS of its own edge. Both kinds held run in the
  // order they came, and two edges in one tick take the frame first, as IDLE always did. A request
  // is the pin's rising edge, so a pulse of several ticks counts once and a pin held high starts one
  // frame or read, not one after another. A held read still waits in SETTLE for a quiet column.
  // Take a frame in IDLE at once, asleep or awake, and let it wait out WAKE_TICKS there, so that
  // every column of an array starts its preamble in the same tick. Hold a read until the column is
  // awake and its wake count has run out.
  logic frame_start_last;
  logic read_start_last;
  logic frame_waiting;
  logic read_waiting;
  logic read_first;
  logic waiting_bin;
  logic waiting_suppress;

  logic frame_request;
  logic read_request;
  logic frame_pending;
  logic read_pending;
  logic read_ahead;
  logic warm;
  logic serve_frame;
  logic serve_read;
  logic frame_waiting_next;
  logic read_waiting_next;
  logic wake_up;
  logic fall_asleep;

  always_comb begin
    frame_request = frame_start && !frame_start_last;
    read_request = read_start && !read_start_last;
    frame_pending = frame_waiting || frame_request;
    read_pending = read_waiting || read_request;

    // Held requests before new ones, the older held one first
    read_ahead = read_pending && (!frame_pending || (read_waiting && (!frame_waiting || read_first)));

    // In IDLE the tick counter holds the wake count
    warm = phase == IDLE && tick == '0 && (rest == AWAKE || rest == FALLING_ASLEEP);

    serve_read = 1'b0;
    serve_frame = 1'b0;
    if (phase == IDLE && !frame_taken) begin
      serve_read = read_ahead && warm;
      serve_frame = frame_pending && !read_ahead;
    end

    frame_waiting_next = frame_pending && !serve_frame;
    read_waiting_next = read_pending && !serve_read;

    // Sleep only in IDLE with nothing held, taken or asked for
    wake_up = !standby || frame_pending || read_pending || frame_taken;
    fall_asleep = phase == IDLE && rest == AWAKE && !wake_up;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame_start_last <= 1'b0;
      read_start_last <= 1'b0;
      frame_waiting <= 1'b0;
      read_waiting <= 1'b0;
      read_first <= 1'b0;
      waiting_bin <= 1'b0;
      waiting_suppress <= 1'b0;
    end else begin
      frame_start_last <= frame_start;
      read_start_last <= read_start;
      frame_waiting <= frame_waiting_next;
      read_waiting <= read_waiting_next;

      // Order of the two held kinds
      if (read_waiting_next && !frame_waiting_next) read_first <= 1'b1;
      else if (!read_waiting_next) read_first <= 1'b0;

      // Mode of a newly held read
      if (read_request && !read_waiting && read_waiting_next) begin
        waiting_bin <= bin;
        waiting_suppress <= suppress;
      end
    end
  end

  // Sleep and wake
  // A request that comes as the column falls asleep keeps it awake, since sleep has not risen
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rest <= AWAKE;
    end else begin
      case (rest)
        AWAKE: if (fall_asleep) rest <= FALLING_ASLEEP;

        FALLING_ASLEEP: begin
          if (wake_up) rest <= AWAKE;
          else rest <= ASLEEP;
        end

        ASLEEP: if (wake_up) rest <= WAKING;

        default: rest <= AWAKE;
      endcase
    end
  end

  // Cold from sleep until the wake count after it has run out
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cold <= 1'b0;
    else if (rest == ASLEEP) cold <= 1'b1;
    else if (phase == IDLE && rest == AWAKE && tick == '0) cold <= 1'b0;
  end

  // Phase sequencing
  // Load the wake count in reset too, since a column released from reset may sit on a cold bias
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      tick <= WAKE_TICKS - 1;
      row <= '0;
      binned <= 1'b0;
      suppressed <= 1'b0;
      frame_taken <= 1'b0;
    end else if (phase == IDLE) begin
      row <= '0;

      // Wake count
      // Restart it for a frame taken and as sleep ends, and count it down to zero
      if (serve_frame || (rest == ASLEEP && wake_up)) tick <= WAKE_TICKS - 1;
      else if (tick != '0) tick <= tick - 8'd1;

      if (frame_taken && tick == '0) begin
        phase <= PREAMBLE;
        frame_taken <= 1'b0;
      end else if (serve_frame) begin
        frame_taken <= 1'b1;
      end else if (serve_read) begin
        if (quiet == SETTLE_TICKS) phase <= OPEN;
        else phase <= SETTLE;
        binned <= read_waiting ? waiting_bin : bin;
        suppressed <= read_waiting ? waiting_suppress : suppress;
      end
    end else if (phase == SETTLE) begin
      if (quiet == SETTLE_TICKS) phase <= OPEN;
    end else if (tick == last_tick) begin
      tick  <= '0;
      phase <= following;
      if (phase == TRANSFER_ROW && row != LAST_ROW) row <= row + 4'd1;
      if (phase == HOLD) row <= row + (binned ? 4'd2 : 4'd1);
    end else begin
      tick <= tick + 8'd1;
    end
  end

  // End of a read
  // Raise READ_DONE on the edge on which colsel opens, a tick after CLOSE's last decode, because
  // every output is registered
  logic close_ended;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) close_ended <= 1'b0;
    else close_ended <= phase == CLOSE && tick == last_tick;
  end

  // Switch decoding
  logic        clamp_next;
  logic        write_next;
  logic        ref_next;
  logic        fb_next;
  logic        flip_next;
  logic        az_next;
  logic        oclamp_next;
  logic        integ_next;
  logic        read_next;
  logic        colsel_next;
  logic [16:0] sel_next;
  logic        pixel_select_next;
  logic        pixel_reset_next;
  logic        pixel_transfer_next;
  logic        row_valid_next;
  logic        read_done_next;
  logic        sleep_next;
  logic        park_next;

  // Idle keeps the OTA in unity gain with Cf shorted, so that S, OUT and Cf's plates rest at
  // VREF rather than float between frames
  always_comb begin
    clamp_next = 1'b1;
    write_next = 1'b1;
    ref_next = 1'b1;
    fb_next = 1'b1;
    flip_next = 1'b0;
    az_next = 1'b1;
    oclamp_next = 1'b1;
    integ_next = 1'b0;
    read_next = 1'b0;
    colsel_next = 1'b0;
    sel_next = '0;
    pixel_select_next = 1'b0;
    pixel_reset_next = 1'b0;
    pixel_transfer_next = 1'b0;
    row_valid_next = 1'b0;
    read_done_next = close_ended;

    sleep_next = 1'b0;
    park_next = 1'b0;

    // Bus only from OPEN through CLOSE
    // Open the column select in idle, frame transfer and SETTLE, because an idle column holds oclamp
    // closed and would clamp a bus that another column drives
    case (phase)
      OPEN, S1, S2, S3, ROW_RESET, INTEGRATE_FIRST, INTEGRATE_SECOND, HOLD, CLOSE: colsel_next = 1'b1;
      default: ;
    endcase

    case (phase)
      IDLE: begin
        write_next = rest == AWAKE && !(cold && tick != '0);
        sleep_next = rest == ASLEEP;
        park_next = rest == ASLEEP || (cold && tick >= 8'd2);
      end

      PREAMBLE: begin
        pixel_select_next = 1'b1;
        pixel_reset_next  = 1'b1;

        // Clear of every cell
        // Open write a tick before park closes and close it a tick after park opens, and open the
        // selects a tick before park, so that their charge lands with MLINE still held
        write_next = tick > CLEAR_END;
        park_next = tick >= CLEAR_START && tick < CLEAR_END;
        if (tick >= CLEAR_START && tick < CLEAR_SELECT_END) sel_next = '1;
      end

      TRANSFER_ROW: begin
        pixel_select_next = 1'b1;
        pixel_reset_next = tick < PIXEL_RESET_END;
        clamp_next = tick < CLAMP_END;
        pixel_transfer_next = tick >= TRANSFER_START && tick < TRANSFER_END;
        write_next = (tick >= PRECHARGE_START && tick < PRECHARGE_END)
            || (row == 0 && tick >= DUMMY_START && tick < DUMMY_END)
            || (tick >= WRITE_START && tick < WRITE_END);
        // Open the dummy's select a tick before write, as every row's, so that the select's charge
        // lands on the dummy with the follower still driving MLINE
        if (row == 0) begin
          sel_next[DUMMY] = (tick >= PRECHARGE_START && tick < PRECHARGE_END)
              || (tick >= DUMMY_START && tick < DUMMY_SELECT_END);
        end
        sel_next[row] = (tick >= PRECHARGE_START && tick < PRECHARGE_END)
            || (tick >= WRITE_START && tick < SELECT_END);
      end

      OPEN: write_next = 1'b0;

      S1: begin
        write_next = 1'b0;
        az_next = 1'b1;
        fb_next = 1'b1;
        read_next = 1'b1;
      end

      S2: begin
        write_next = 1'b0;
        az_next = 1'b0;
        fb_next = 1'b1;
        read_next = 1'b1;
        sel_next[DUMMY] = tick >= S2_DUMMY_START;
      end

      S3: begin
        write_next = 1'b0;
        az_next = 1'b0;
        fb_next = 1'b0;
        ref_next = 1'b0;
        read_next = 1'b1;
        flip_next = tick >= S3_FLIP_START;
        sel_next[DUMMY] = tick != S3_TICKS - 1;
      end

      ROW_RESET: begin
        write_next = 1'b0;
        fb_next = 1'b0;
        ref_next = !suppressed;
        flip_next = suppressed;
        read_next = 1'b1;
        az_next = tick >= RESET_AZ_START;
        oclamp_next = tick >= RESET_AZ_START;
      end

      INTEGRATE_FIRST: begin
        write_next = 1'b0;
        az_next = 1'b0;
        fb_next = 1'b0;
        ref_next = !suppressed;
        flip_next = suppressed;
        read_next = 1'b1;
        oclamp_next = 1'b0;
        integ_next = tick >= INTEG_START;
        sel_next[row] = tick >= CELL_START;
      end

      INTEGRATE_SECOND: begin
        write_next = 1'b0;
        az_next = 1'b0;
        fb_next = 1'b0;
        ref_next = !suppressed;
        flip_next = suppressed;
        read_next = 1'b1;
        oclamp_next = 1'b0;
        integ_next = 1'b1;
        sel_next[row+1] = tick >= SECOND_CELL_START;
      end

      HOLD: begin
        write_next = 1'b0;
        az_next = 1'b0;
        fb_next = 1'b0;
        ref_next = !suppressed;
        flip_next = suppressed;
        read_next = 1'b1;
        oclamp_next = 1'b0;
        integ_next = 1'b1;
        row_valid_next = 1'b1;
      end

      CLOSE: begin
        write_next = 1'b0;
        az_next = 1'b0;
        fb_next = 1'b0;
        ref_next = tick >= CLOSE_REF_START;
        oclamp_next = 1'b0;
      end

      default: ;
    endcase
  end

  // Registered outputs, so the switches never see decoder glitches
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clamp <= 1'b1;
      write <= 1'b1;
      ref_gate <= 1'b1;
      fb <= 1'b1;
      flip <= 1'b0;
      az <= 1'b1;
      oclamp <= 1'b1;
      integ <= 1'b0;
      read <= 1'b0;
      colsel <= 1'b0;
      sel <= '0;
      pixel_select <= 1'b0;
      pixel_reset <= 1'b0;
      pixel_transfer <= 1'b0;
      row_valid <= 1'b0;
      read_done <= 1'b0;
      sleep <= 1'b0;
      park <= 1'b0;
    end else begin
      clamp <= clamp_next;
      write <= write_next;
      ref_gate <= ref_next;
      fb <= fb_next;
      flip <= flip_next;
      az <= az_next;
      oclamp <= oclamp_next;
      integ <= integ_next;
      read <= read_next;
      colsel <= colsel_next;
      sel <= sel_next;
      pixel_select <= pixel_select_next;
      pixel_reset <= pixel_reset_next;
      pixel_transfer <= pixel_transfer_next;
      row_valid <= row_valid_next;
      read_done <= read_done_next;
      sleep <= sleep_next;
      park <= park_next;
    end
  end

endmodule
