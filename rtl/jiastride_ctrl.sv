// ----------------------------------------------------------------------
// jiastride_ctrl.sv  loop controller at the reference rate
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module jiastride_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic [3:0] edge_count,
  input  logic       standby,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [3:0] n,
  output logic [6:0] band,
  output logic [6:0] fine,
  output logic [1:0] frac,
  output logic [3:0] pgain,
  output logic       upd,
  output logic       ring_en,
  output logic       gate_en,
  output logic       lock,
  output logic       lol,
  output logic       range_err
);

  `include "gains.svh"

  // ----------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------

  localparam int N_RESET      = 10;
  localparam int N_MIN        = 6;
  localparam int N_MAX        = 12;
  localparam int SETTLE       = 2;    // decisions skipped after a code change
  localparam int SEARCH_COUNT = 16;   // decisions counted for one trial band
  localparam int GEAR_WINDOW  = 8;    // decisions between gear steps
  localparam int LOCK_WINDOW  = 32;
  localparam int LOCK_RUN     = 5;    // run that fails the lock test
  localparam int LOCK_BALANCE = 4;
  localparam int SLOW_GEAR    = 3;
  localparam int CODE_MAX     = 511;  // 127.75 fine units
  localparam int CODE_MID     = 256;  // 64 fine units
  localparam int ACQ_GEAR     = 1;    // gear of a start from stored codes
  localparam int GEAR_BALANCE = 2;    // early and late difference that steps
  localparam int BAND_GUESS   = 28;   // band step before calibration, fine units
  localparam int HOP_OFFSET   = 8;    // quarter units slower after a hop
  localparam int MEASURE_STALL = 8;  // decisions past a fine end that drop a measurement band
  localparam int REFRESH_AGE  = 2048; // locked periods before the table follows
  localparam int STORE_WINDOW = 32;   // periods stored after the first lock of a start
  localparam int SETTLE_AGE   = 64;   // locked periods before the slow gear's step halves
  localparam int TABLE_SIZE   = N_MAX - N_MIN + 1;
  localparam int DRIFT_BITS   = 14;
  localparam int EDGE_BOUND   = 0;    // ring cycles gained or lost in a lock window

  localparam int RUN_CLEAN    = LOCK_WINDOW - LOCK_RUN + 1;
  localparam int EARLY_LOW    = (LOCK_WINDOW - LOCK_BALANCE) / 2;
  localparam int EARLY_HIGH   = (LOCK_WINDOW + LOCK_BALANCE) / 2;

  typedef enum logic [2:0] {
    IDLE,
    PRESET,
    SEARCH,
    TRACK,
    FAIL,
    STOP
  } state_t;

  // ----------------------------------------------------------------------
  // Reset release
  // ----------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       reset_n;

  // Release lands on a rising edge, half a period ahead of the first
  // falling-edge update.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ----------------------------------------------------------------------
  // Ring edge count (rising edge)
  // ----------------------------------------------------------------------

  // edge_count is a Johnson count of rising ring edges, reset while the
  // ring is stopped. The cell captures the count after the second ring
  // edge that follows the restart and holds it for a reference period, so
  // one flop takes it here. The former two-flop synchroniser sampled the
  // count itself, so the latency is unchanged. The capture comes at least
  // 1 ns after the reference edge, which bounds the clock insertion delay
  // of these flops.
  logic [3:0] count_sync;
  logic [2:0] count_seen;
  logic [2:0] count_now;
  logic signed [2:0] edge_excess;

  function automatic logic [2:0] johnson_value(input logic [3:0] johnson);
    logic [2:0] ones;
    ones = 3'(johnson[0]) + 3'(johnson[1]) + 3'(johnson[2]) + 3'(johnson[3]);
    return johnson[0] ? ones : 3'(4'd8 - {1'b0, ones});
  endfunction

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      count_sync <= 4'd0;
      count_seen <= 3'd0;
    end else begin
      count_sync <= edge_count;
      count_seen <= count_now;
    end

  // Edges beyond N in the period before the last decision, from -4 to 3.
  // It lags the decision by one period, which the sums below ignore.
  assign count_now   = johnson_value(count_sync);
  assign edge_excess = $signed(count_now - count_seen - n[2:0]);

  // ----------------------------------------------------------------------
  // Register writes (rising edge)
  // ----------------------------------------------------------------------

  logic [3:0] n_reg;
  logic       run;
  logic       preset;
  logic [1:0] gear_preset;
  logic       gear_held;
  logic [6:0] band_preset;
  logic [6:0] fine_preset;
  logic [3:0] table_index;
  logic       start_request;
  logic       table_clear;
  logic       lol_clear;
  logic [6:0] step_preset;
  logic       step_write;
  logic [3:0] n_written;
  logic       n_running;

  assign n_written = (reg_wdata[3:0] < 4'(N_MIN)) ? 4'(N_MIN)
                   : (reg_wdata[3:0] > 4'(N_MAX)) ? 4'(N_MAX)
                   : reg_wdata[3:0];

  // A write of N and a write of run = 1 raise start_request for exactly one
  // period, so the falling edge between sees it once. Paths from these
  // registers to the falling-edge state are half-period paths.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      n_reg         <= 4'(N_RESET);
      run           <= 1'b1;
      preset        <= 1'b0;
      gear_preset   <= 2'd0;
      gear_held     <= 1'b0;
      band_preset   <= 7'd64;
      fine_preset   <= 7'd64;
      table_index   <= 4'(N_MIN);
      start_request <= 1'b0;
      table_clear   <= 1'b0;
      lol_clear     <= 1'b0;
      step_preset   <= 7'(BAND_GUESS);
      step_write    <= 1'b0;
    end else begin
      start_request <= 1'b0;
      table_clear   <= 1'b0;
      lol_clear     <= 1'b0;
      step_write    <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          3'd0: begin
            n_reg         <= n_written;
            start_request <= !(n_running && n_written == n_reg);
          end
          3'd1: begin
            run           <= reg_wdata[0];
            preset        <= reg_wdata[1];
            gear_preset   <= reg_wdata[3:2];
            start_request <= reg_wdata[0];
            table_clear   <= reg_wdata[4];
            gear_held     <= reg_wdata[5];
          end
          3'd2:    band_preset <= reg_wdata[6:0];
          3'd3:    fine_preset <= reg_wdata[6:0];
          3'd4:    lol_clear   <= 1'b1;
          3'd5:    table_index <= reg_wdata[3:0];
          3'd6: begin
            step_preset   <= reg_wdata[6:0];
            step_write    <= 1'b1;
          end
          default: ;
        endcase
      end
    end

  // ----------------------------------------------------------------------
  // Code table
  // ----------------------------------------------------------------------

  // Each entry holds the band and integral code of one N and the drift
  // count at the time they were stored. The fine step is nearly
  // proportional to N, so the integral code times N measures the ring's
  // drift in the same units for every N. The count is set on every store
  // from the codes against the stored entry of the running N, with a band
  // counted at the measured band step, so a hop and the walk back from its
  // offset leave the count where it was.
  //
  // An entry is stored over the first STORE_WINDOW periods of the first
  // lock of a start, and then only once lock has been held for REFRESH_AGE
  // periods, much longer than a droop's recovery, so a relock on a drooped
  // supply is never stored.
  //
  // Calibration measures the band step at the first N it stores (the
  // anchor): a hop to the neighbouring band and a relock there. After each
  // further N it relocks the anchor from its stored codes, and the drift
  // found there is booked for the entry just stored, so the count starts
  // with the first entry.
  logic [6:0]                   table_band  [TABLE_SIZE];
  logic [8:0]                   table_integ [TABLE_SIZE];
  logic [DRIFT_BITS-1:0]        table_drift [TABLE_SIZE];
  logic [TABLE_SIZE-1:0]        table_valid;
  logic                         table_store;
  logic                         table_valid_clear;
  logic                         drift_book;
  logic [DRIFT_BITS-1:0]        drift;
  logic [DRIFT_BITS-1:0]        drift_next;
  logic signed [DRIFT_BITS-1:0] drift_found;
  logic signed [7:0]            band_change;
  logic signed [DRIFT_BITS-1:0] band_shift;
  logic [2:0]                   slot;
  logic [8:0]                   band_step;
  logic [2:0]                   anchor;
  logic [2:0]                   booked_slot;

  // First N without stored codes
  logic                         table_full;
  logic [3:0]                   n_missing;
  logic [TABLE_SIZE-1:0]        valid_now;

  assign valid_now = table_clear ? '0 : table_valid;

  always_comb begin
    table_full = 1'b1;
    n_missing  = 4'(N_MIN);
    for (int i = TABLE_SIZE - 1; i >= 0; i--)
      if (!valid_now[i]) begin
        table_full = 1'b0;
        n_missing  = 4'(N_MIN + i);
      end
  end

  // Stored codes of the requested N, corrected by the drift since storage
  function automatic logic [7:0] reciprocal(input logic [3:0] n_value);
    case (n_value)
      4'd6:    return 8'd171;   // 1024 / N
      4'd7:    return 8'd146;
      4'd8:    return 8'd128;
      4'd9:    return 8'd114;
      4'd11:   return 8'd93;
      4'd12:   return 8'd85;
      default: return 8'd102;
    endcase
  endfunction

  logic [2:0]                   load_slot;
  logic signed [DRIFT_BITS-1:0] load_drift;
  logic signed [DRIFT_BITS+9:0] load_scaled;
  logic signed [DRIFT_BITS+9:0] load_shift;
  logic signed [11:0]           load_total;
  logic [6:0]                   load_band;
  logic [8:0]                   load_integ;

  assign load_slot   = 3'(n_reg - 4'(N_MIN));
  assign load_drift  = drift - table_drift[load_slot];
  assign load_scaled = load_drift * $signed({1'b0, reciprocal(n_reg)}) + 512;
  assign load_shift  = load_scaled >>> 10;
  assign load_total  = $signed({3'd0, table_integ[load_slot]}) + load_shift[11:0];

  // ----------------------------------------------------------------------
  // Loop state (falling edge)
  // ----------------------------------------------------------------------

  state_t      state,         state_next;
  logic [4:0]  timer,         timer_next;
  logic [2:0]  bit_index,     bit_index_next;
  logic        band_check,    band_check_next;
  logic [4:0]  search_count,  search_count_next;
  logic [8:0]  integ,         integ_next;
  logic        integ_half,    integ_half_next;
  logic        settled,       settled_next;
  logic [1:0]  gear,          gear_next;
  logic [2:0]  run_length,    run_length_next;
  logic        last_early,    last_early_next;
  logic [3:0]  gear_early,    gear_early_next;
  logic [31:0] history,       history_next;
  logic [5:0]  fill,          fill_next;
  logic [5:0]  early_total,   early_total_next;
  logic [4:0]  run_age,       run_age_next;
  logic        fixed,         fixed_next;
  logic        calibrate,     calibrate_next;
  logic        measured,      measured_next;
  logic        measuring,     measuring_next;
  logic [6:0]  measure_band,  measure_band_next;
  logic        measure_turned, measure_turned_next;
  logic [2:0]  measure_stall, measure_stall_next;
  logic        arm,           arm_next;
  logic        revisit,       revisit_next;
  logic        revisit_due,   revisit_due_next;
  logic        first_lock,    first_lock_next;
  logic [10:0] lock_age,      lock_age_next;
  logic [8:0]  integ_first,   integ_first_next;
  logic [8:0]  band_step_next;
  logic [2:0]  anchor_next;
  logic [2:0]  booked_slot_next;
  logic [2:0]  edge_history [LOCK_WINDOW];
  logic signed [8:0] edge_sum,  edge_sum_next;
  logic signed [6:0] gear_edges, gear_edges_next;

  logic [3:0]  n_next;
  logic [6:0]  band_next;
  logic [8:0]  code,          code_next;
  logic [3:0]  pgain_next;
  logic        ring_en_next;
  logic        gate_en_next;
  logic        lock_next;
  logic        lol_next;
  logic        range_err_next;

  gain_t       gains;
  logic [5:0]  step;
  logic [5:0]  kick;
  logic [5:0]  kick0;
  logic [5:0]  kick1;
  logic [5:0]  kick2;
  logic [3:0]  prop;
  logic        oldest_early;
  logic        trial_fast;
  logic [6:0]  band_kept;
  logic        lock_pass;
  logic        window_restart;
  logic        gear_hold;
  logic        start;
  logic [8:0]  hop_margin;
  logic        edge_shift;
  logic        measure_push;
  logic        measure_up;
  logic        lock_hold;
  logic [7:0]  edge_gain;
  logic [9:0]  edge_step;
  logic [7:0]  edge_delta;
  logic [2:0]  edge_size;
  logic        table_refresh;
  logic [9:0]  integ_wide;
  logic [7:0]  slow_step;

  assign slot = 3'(n - 4'(N_MIN));

  // A write of the N that the ring already runs outside calibration starts
  // nothing, so the clock stays ungated.
  assign n_running = ring_en && n == n_reg && !calibrate;

  // Gains of the current N
  assign gains = gain_table(n);
  assign prop  = gains.prop;
  assign kick0 = gains.kick0;
  assign kick1 = gains.kick1;
  assign kick2 = gains.kick2;

  // A cycle gained or lost moves the integral code by edge_gain quarter
  // units: eight integral steps in the acquisition gears, and the table's
  // own entry in the slow gear.
  assign edge_gain  = (gear == 2'(SLOW_GEAR)) ? {2'd0, gains.cycle} : {step[4:0], 3'b000};
  assign edge_size  = edge_excess[2] ? 3'(-edge_excess) : 3'(edge_excess);
  assign edge_step  = 10'(edge_gain * edge_size);
  assign edge_delta = (edge_step > 10'd255) ? 8'd255 : edge_step[7:0];

  assign oldest_early = history[31];

  assign step = (gear == 2'd0) ? gains.step0
              : (gear == 2'd1) ? gains.step1
              : (gear == 2'd2) ? gains.step2
              :                  gains.step3;

  // The slow gear's integral step in eighth units: the table's entry, and
  // half of it once lock has been held for SETTLE_AGE periods of a start.
  // A held lock then follows a droop at half the pull, while every start
  // (write of N, wake, calibration) acquires at the full step.
  assign slow_step = settled ? {2'd0, gains.step3} : {1'b0, gains.step3, 1'b0};

  // The slow gear's integral code with a bit below the quarter unit
  function automatic logic [9:0] add_wide(input logic [9:0] value, input logic [8:0] delta);
    logic [10:0] total;
    total = {1'b0, value} + {2'd0, delta};
    return (total > 11'h3ff) ? 10'h3ff : 10'(total);
  endfunction

  function automatic logic [9:0] subtract_wide(input logic [9:0] value, input logic [8:0] delta);
    return (value < {1'b0, delta}) ? 10'd0 : value - {1'b0, delta};
  endfunction

  // p + 2 fine units from either end of the integral code
  assign hop_margin = {5'd0, prop} + 9'd8;

  // A drift that moves the stored code past an end of the fine range, or
  // within the hop margin of the requested N from it, where the loop would
  // hop, carries it into the neighbouring bands at the measured band step
  // until it lies within half a band step of the middle of the range, so
  // that the start leaves the acquisition gears room both ways. It carries
  // three bands at most, the largest band change that the drift count
  // follows. Any other code loads as stored.
  gain_t              load_gains;
  logic signed [11:0] load_margin;
  logic signed [11:0] load_carried;
  logic signed [11:0] load_reach;

  assign load_gains  = gain_table(n_reg);
  assign load_margin = $signed({8'd0, load_gains.prop}) + 12'sd8;
  assign load_reach  = $signed({3'd0, band_step}) >>> 1;

  always_comb begin
    load_band    = table_band[load_slot];
    load_carried = load_total;
    if (load_total > $signed(12'(CODE_MAX)) - load_margin) begin
      for (int k = 0; k < 3; k++)
        if (load_carried > $signed(12'(CODE_MID)) + load_reach && load_band != 7'd127) begin
          load_band    = load_band + 7'd1;
          load_carried = load_carried - $signed({3'd0, band_step});
        end
    end else if (load_total < load_margin) begin
      for (int k = 0; k < 3; k++)
        if (load_carried < $signed(12'(CODE_MID)) - load_reach && load_band != 7'd0) begin
          load_band    = load_band - 7'd1;
          load_carried = load_carried + $signed({3'd0, band_step});
        end
    end
    load_integ = (load_carried < 0) ? 9'd0
               : (load_carried > $signed(12'(CODE_MAX))) ? 9'(CODE_MAX)
               : 9'(load_carried);
  end

  // Saturating code arithmetic
  function automatic logic [8:0] add_limited(input logic [8:0] value, input logic [7:0] delta);
    logic [9:0] total;
    total = {1'b0, value} + {2'd0, delta};
    return (total > 10'(CODE_MAX)) ? 9'(CODE_MAX) : 9'(total);
  endfunction

  function automatic logic [8:0] subtract_limited(input logic [8:0] value, input logic [7:0] delta);
    return (value < {1'b0, delta}) ? 9'd0 : value - {1'b0, delta};
  endfunction

  // Code after a hop: the band step in the direction of the hop, then
  // HOP_OFFSET slower
  function automatic logic [8:0] hop_code(input logic [8:0] value, input logic up,
                                          input logic [8:0] shift);
    logic signed [11:0] total;
    total = $signed({3'd0, value}) + 12'(HOP_OFFSET);
    if (up)
      total = total - $signed({3'd0, shift});
    else
      total = total + $signed({3'd0, shift});
    return (total < 0) ? 9'd0 : (total > 12'(CODE_MAX)) ? 9'(CODE_MAX) : 9'(total);
  endfunction

  // ----------------------------------------------------------------------
  // Next state
  // ----------------------------------------------------------------------

  // A start with preset = 1 holds its band. Its gears step as those of a
  // start from stored codes do. A preset start in the slow gear, or with
  // the gear held, sends exactly the codes of the first controller as long
  // as the edge count sees no cycle gained or lost and lock has not been
  // held for SETTLE_AGE periods. The whole-loop and loop benches start that
  // way and rely on it within their runs.
  always_comb begin
    state_next        = state;
    timer_next        = timer;
    bit_index_next    = bit_index;
    band_check_next   = band_check;
    search_count_next = search_count;
    integ_next        = integ;
    integ_half_next   = 1'b0;
    integ_wide        = {integ, integ_half};
    settled_next      = settled;
    gear_next         = gear;
    run_length_next   = run_length;
    last_early_next   = last_early;
    gear_early_next   = gear_early;
    history_next      = history;
    fill_next         = fill;
    early_total_next  = early_total;
    run_age_next      = run_age;
    fixed_next        = fixed;
    calibrate_next    = calibrate;
    measured_next     = measured;
    measuring_next    = measuring;
    measure_band_next   = measure_band;
    measure_turned_next = measure_turned;
    measure_stall_next  = measure_stall;
    measure_push        = 1'b0;
    measure_up          = 1'b0;
    revisit_next      = revisit;
    revisit_due_next  = revisit_due;
    first_lock_next   = first_lock;
    lock_age_next     = lock_age;
    integ_first_next  = integ_first;
    band_step_next    = band_step;
    anchor_next       = anchor;
    booked_slot_next  = booked_slot;
    drift_book        = 1'b0;
    table_refresh     = 1'b0;
    edge_sum_next     = edge_sum;
    gear_edges_next   = gear_edges;
    edge_shift        = 1'b0;
    lock_hold         = 1'b0;
    n_next            = n;
    band_next         = band;
    code_next         = code;
    pgain_next        = pgain;
    ring_en_next      = ring_en;
    arm_next          = 1'b0;
    gate_en_next      = gate_en;
    lock_next         = lock;
    lol_next          = lol;
    range_err_next    = range_err;
    kick              = 6'd0;
    trial_fast        = 1'b0;
    band_kept         = band;
    lock_pass         = 1'b0;
    window_restart    = 1'b0;
    gear_hold         = 1'b0;
    table_store       = 1'b0;
    table_valid_clear = 1'b0;

    // A write of N or of run during calibration only updates the registers,
    // because calibration ends with the requested N anyway.
    start = (start_request && !(calibrate && !preset && !table_clear))
         || state == IDLE || state == STOP;

    if (lol_clear)
      lol_next = 1'b0;

    if (!run || standby) begin

      // Stop. The gate closes first and the ring stops one period later,
      // so the clock gate closes on a running ring and the last output
      // cycle is whole.
      lock_next    = 1'b0;
      gate_en_next = 1'b0;
      if (gate_en) begin
        state_next = STOP;
      end else begin
        state_next   = IDLE;
        ring_en_next = 1'b0;
      end

    end else if (start) begin

      // Start. A stopped ring gets its codes one period before ring_en:
      // while ring_en is low, retime's latches and every band latch window
      // are open, so each band switch takes its new bit whole before the
      // windows shrink to pulses. A running ring takes them as it runs.
      ring_en_next      = ring_en;
      arm_next          = !ring_en;
      gate_en_next      = 1'b0;
      lock_next         = 1'b0;
      range_err_next    = 1'b0;
      pgain_next        = 4'd0;
      timer_next        = 5'd0;
      search_count_next = 5'd0;
      table_valid_clear = table_clear;
      first_lock_next   = 1'b1;
      settled_next      = 1'b0;
      revisit_next      = 1'b0;
      measuring_next    = 1'b0;
      if (preset) begin
        n_next          = n_reg;
        state_next      = PRESET;
        band_next       = band_preset;
        integ_next      = {fine_preset, 2'b00};
        gear_next       = gear_preset;
        fixed_next      = 1'b1;
        calibrate_next  = 1'b0;
      end else if (calibrate && revisit_due && !table_clear) begin
        // Anchor relock from its stored codes
        n_next          = 4'(N_MIN) + {1'b0, anchor};
        state_next      = PRESET;
        band_next       = table_band[anchor];
        integ_next      = table_integ[anchor];
        gear_next       = 2'(ACQ_GEAR);
        fixed_next      = 1'b0;
        revisit_next    = 1'b1;
      end else if (table_full) begin
        n_next          = n_reg;
        state_next      = PRESET;
        band_next       = load_band;
        integ_next      = load_integ;
        gear_next       = 2'(ACQ_GEAR);
        fixed_next      = 1'b0;
        calibrate_next  = 1'b0;
      end else begin
        n_next          = n_missing;
        state_next      = SEARCH;
        bit_index_next  = 3'd6;
        band_check_next = 1'b0;
        band_next       = 7'd64;
        integ_next      = {7'd64, 2'b00};
        gear_next       = 2'd0;
        fixed_next      = 1'b0;
        calibrate_next  = 1'b1;
        if (!calibrate || table_clear) begin
          measured_next    = 1'b0;
          revisit_due_next = 1'b0;
        end
      end
      code_next = integ_next;

    end else if (arm) begin

      // The start's codes have stood at the stopped ring for a period. The
      // state machine waits for the ring, so its first settle period and
      // decision follow the ring's start as they did before.
      ring_en_next = 1'b1;

    end else begin
      case (state)

        // Preset or stored codes reach the ring
        PRESET: begin
          timer_next = timer + 5'd1;
          if (timer == 5'(SETTLE - 1))
            state_next = TRACK;
        end

        // Binary band search
        SEARCH: begin
          timer_next = timer + 5'd1;
          if (timer >= 5'(SETTLE) && early)
            search_count_next = search_count + 5'd1;

          if (timer == 5'(SETTLE + SEARCH_COUNT - 1)) begin
            trial_fast        = search_count_next > 5'(SEARCH_COUNT / 2);
            timer_next        = 5'd0;
            search_count_next = 5'd0;
            band_kept         = band;
            if (!trial_fast)
              band_kept[bit_index] = 1'b0;

            if (band_check) begin
              if (trial_fast) begin
                state_next = TRACK;
                gear_next  = 2'd0;
              end else begin
                state_next     = FAIL;
                range_err_next = 1'b1;
                ring_en_next   = 1'b0;
              end
            end else if (bit_index != 3'd0) begin
              band_next                    = band_kept;
              band_next[bit_index - 3'd1]  = 1'b1;
              bit_index_next               = bit_index - 3'd1;
            end else if (band_kept == 7'd127) begin
              state_next     = FAIL;
              range_err_next = 1'b1;
              ring_en_next   = 1'b0;
            end else if (band_kept == 7'd0) begin
              // Band 0 was never tried, so it gets one trial of its own,
              // at fine 0: it decides only whether any code reaches the
              // target. The early decisions of a ring a few percent fast
              // still depend on the phase's rotation, and at fine 64 a
              // band 0 that reaches 600 MHz could be flagged out of range.
              band_next       = 7'd0;
              band_check_next = 1'b1;
            end else begin
              band_next  = band_kept;
              state_next = TRACK;
              gear_next  = 2'd0;
            end
          end
        end

        // Acquisition gears and slow gear
        TRACK: begin
          // Frequency path from the edge count. The decision wraps every
          // ring cycle, so a phase that rotates gives balanced decisions and
          // leaves the integral code where it is. Every whole cycle that the
          // count sees gained or lost moves the code to slow or speed the
          // ring. It corrects frequency and never pays back cycles.
          if (gear == 2'(SLOW_GEAR)) begin
            if (early)
              integ_wide = add_wide(integ_wide, {1'b0, slow_step});
            else
              integ_wide = subtract_wide(integ_wide, {1'b0, slow_step});
            if (edge_excess > 0)
              integ_wide = add_wide(integ_wide, {edge_delta, 1'b0});
            else if (edge_excess < 0)
              integ_wide = subtract_wide(integ_wide, {edge_delta, 1'b0});
            {integ_next, integ_half_next} = integ_wide;
          end else begin
            if (early)
              integ_next = add_limited(integ, {2'd0, step});
            else
              integ_next = subtract_limited(integ, {2'd0, step});
            if (edge_excess > 0)
              integ_next = add_limited(integ_next, edge_delta);
            else if (edge_excess < 0)
              integ_next = subtract_limited(integ_next, edge_delta);
          end

          // Band hop near either end, in the direction of the decision. The
          // fine code moves by the measured band step and then two units
          // slower, so the ring never speeds up on a hop.
          if (!fixed && !measuring) begin
            if (early && integ_next > 9'(CODE_MAX) - hop_margin && band != 7'd127) begin
              band_next       = band + 7'd1;
              integ_next      = hop_code(integ_next, 1'b1, band_step);
              integ_half_next = 1'b0;
            end else if (!early && integ_next < hop_margin && band != 7'd0) begin
              band_next       = band - 7'd1;
              integ_next      = hop_code(integ_next, 1'b0, band_step);
              integ_half_next = 1'b0;
            end
          end

          // A measurement band that cannot reach the target holds its code
          // at an end of the fine range, with decisions pushing past it.
          if (measuring) begin
            measure_push = (early && integ_next > 9'(CODE_MAX) - hop_margin)
                        || (!early && integ_next < hop_margin);
            measure_stall_next = measure_push ? measure_stall + 3'd1 : 3'd0;
          end

          if (run_length != 3'd0 && early == last_early)
            run_length_next = (run_length == 3'd7) ? 3'd7 : run_length + 3'd1;
          else
            run_length_next = 3'd1;
          last_early_next = early;

          if (gear != 2'(SLOW_GEAR)) begin
            timer_next      = timer + 5'd1;
            gear_early_next = gear_early + {3'd0, early};
            gear_edges_next = gear_edges + 7'(edge_excess);
            if (timer == 5'(GEAR_WINDOW - 1)) begin
              // A phase that slips whole cycles is not captured, whatever
              // its runs and counts. The first controller's run test is
              // gone, because the count sees the slip that it stood in for,
              // and a limit cycle of runs of 4 that slips nothing held an
              // acquisition gear for good.
              gear_hold = gear_edges_next != 7'sd0;
              // A rotating phase gives short runs but unequal counts.
              if (gear_early_next < 4'((GEAR_WINDOW - GEAR_BALANCE) / 2)
                  || gear_early_next > 4'((GEAR_WINDOW + GEAR_BALANCE) / 2))
                gear_hold = 1'b1;
              timer_next      = 5'd0;
              run_length_next = 3'd0;
              gear_early_next = 4'd0;
              gear_edges_next = 7'sd0;
              // A preset start with gear_held keeps the preset gear, for
              // the whole-loop bench of the widest gear.
              if (!gear_hold && !(fixed && gear_held))
                gear_next = gear + 2'd1;
            end
          end else begin
            history_next     = (history << 1) | {31'd0, early};
            fill_next        = (fill == 6'(LOCK_WINDOW)) ? fill : fill + 6'd1;
            early_total_next = early_total + {5'd0, early}
                             - {5'd0, fill == 6'(LOCK_WINDOW) && oldest_early};
            edge_shift       = 1'b1;
            edge_sum_next    = edge_sum + 9'(edge_excess)
                             - ((fill == 6'(LOCK_WINDOW)) ? 9'($signed(edge_history[LOCK_WINDOW - 1])) : 9'sd0);
            if (run_length_next >= 3'(LOCK_RUN))
              run_age_next = 5'd0;
            else if (run_age != 5'd31)
              run_age_next = run_age + 5'd1;

            // Lock needs a clean run test, balanced decisions and no
            // cycle gained or lost over the window. It is then held while
            // the count alone stays clean, so that a ripple or a limit
            // cycle which upsets the runs or the balance but slips no cycle
            // does not drop it.
            lock_hold = lock
                     && fill_next == 6'(LOCK_WINDOW)
                     && edge_sum_next >= -EDGE_BOUND && edge_sum_next <= EDGE_BOUND;
            lock_pass = lock_hold
                     || (fill_next == 6'(LOCK_WINDOW)
                         && run_age_next >= 5'(RUN_CLEAN)
                         && early_total_next >= 6'(EARLY_LOW)
                         && early_total_next <= 6'(EARLY_HIGH)
                         && edge_sum_next >= -EDGE_BOUND
                         && edge_sum_next <= EDGE_BOUND);
            if (calibrate) begin
              if (lock_pass && !measured && !measuring) begin
                // First lock of the anchor. Its neighbouring band is
                // tried, on the side with more fine range, and locked
                // without hops. A lock on the edge of a hop waits for the
                // next lock test.
                if (band_next == band) begin
                  integ_first_next    = integ_next;
                  measuring_next      = 1'b1;
                  measure_band_next   = band;
                  measure_turned_next = 1'b0;
                  measure_stall_next  = 3'd0;
                  state_next          = PRESET;
                  timer_next          = 5'd0;
                  gear_next           = 2'(ACQ_GEAR);
                  pgain_next          = 4'd0;
                  if ((integ_next >= 9'd256 && band != 7'd127) || band == 7'd0) begin
                    band_next  = band + 7'd1;
                    integ_next = hop_code(integ_next, 1'b1, band_step);
                  end else begin
                    band_next  = band - 7'd1;
                    integ_next = hop_code(integ_next, 1'b0, band_step);
                  end
                  integ_half_next = 1'b0;
                  code_next = integ_next;
                end
              end else if (lock_pass) begin
                // Codes of this N are stored, and the next start takes the
                // anchor, the next N without codes, or the requested N.
                table_store = 1'b1;
                state_next  = IDLE;
                if (measuring) begin
                  band_step_next = (integ_next > integ_first) ? integ_next - integ_first
                                                              : integ_first - integ_next;
                  measuring_next = 1'b0;
                  measured_next  = 1'b1;
                  anchor_next    = slot;
                end else if (revisit) begin
                  drift_book       = 1'b1;
                  revisit_due_next = 1'b0;
                end else begin
                  booked_slot_next = slot;
                  revisit_due_next = 1'b1;
                end
              end
            end else begin
              lock_next = lock_pass;
              if (lock && !lock_pass) begin
                lol_next       = 1'b1;
                window_restart = 1'b1;
              end
              if (lock_pass)
                gate_en_next = 1'b1;

              // Table store early in the first lock of a start, and after a
              // long held lock
              lock_age_next = (lock && lock_pass && lock_age != 11'(REFRESH_AGE - 1))
                            ? lock_age + 11'd1
                            : (lock && lock_pass) ? lock_age : 11'd0;
              table_refresh = lock_pass && lock_age == 11'(REFRESH_AGE - 1);
              if (lock_pass && lock_age_next >= 11'(SETTLE_AGE))
                settled_next = 1'b1;
              table_store   = lock_pass && ((first_lock && lock_age < 11'(STORE_WINDOW))
                                            || table_refresh);
              if (lock && !lock_pass)
                first_lock_next = 1'b0;
            end
          end

          // A measurement band whose code has pushed past an end for
          // MEASURE_STALL decisions gives way to the anchor's other
          // neighbour. When that one stalls too, or there is none, the
          // anchor's codes are stored and the band step is kept.
          if (measure_push && measure_stall == 3'(MEASURE_STALL - 1) && state_next == TRACK) begin
            measure_stall_next = 3'd0;
            measure_up         = band < measure_band;
            integ_half_next    = 1'b0;
            if (!measure_turned && measure_band != (measure_up ? 7'd127 : 7'd0)) begin
              measure_turned_next = 1'b1;
              band_next  = measure_up ? measure_band + 7'd1 : measure_band - 7'd1;
              integ_next = hop_code(integ_first, measure_up, band_step);
              state_next = PRESET;
              timer_next = 5'd0;
              gear_next  = 2'(ACQ_GEAR);
              pgain_next = 4'd0;
            end else begin
              band_next      = measure_band;
              integ_next     = integ_first;
              table_store    = 1'b1;
              state_next     = IDLE;
              measuring_next = 1'b0;
              measured_next  = 1'b1;
              anchor_next    = slot;
            end
            code_next = integ_next;
          end
        end

        default: ;
      endcase
    end

    // Entry to tracking
    if (state_next == TRACK && state != TRACK) begin
      timer_next      = 5'd0;
      run_length_next = 3'd0;
      gear_early_next = 4'd0;
      gear_edges_next = 7'sd0;
    end

    // Entry to the slow gear opens a new lock window. So does a loss of
    // lock, because decisions from before a step would otherwise let lock
    // flicker back on while the window still holds them.
    if (window_restart || (state_next == TRACK && gear_next == 2'(SLOW_GEAR)
                           && (state != TRACK || gear != 2'(SLOW_GEAR)))) begin
      run_length_next  = 3'd0;
      history_next     = 32'd0;
      fill_next        = 6'd0;
      early_total_next = 6'd0;
      edge_sum_next    = 9'sd0;
      run_age_next     = 5'd31;
    end

    // Drift count from the codes against the stored entry of the running N.
    // A band difference beyond three counts as three, which needs a drift
    // of about 8 % between two stores; a start whose stored codes carry
    // into other bands (load_band) can end three bands away.
    band_change = $signed({1'b0, band_next}) - $signed({1'b0, table_band[slot]});
    case (band_change)
      8'sd0:   band_shift = '0;
      8'sd1:   band_shift = $signed({5'd0, band_step});
      -8'sd1:  band_shift = -$signed({5'd0, band_step});
      8'sd2:   band_shift = $signed({4'd0, band_step, 1'b0});
      -8'sd2:  band_shift = -$signed({4'd0, band_step, 1'b0});
      default: band_shift = (band_change < 0)
                          ? -($signed({4'd0, band_step, 1'b0}) + $signed({5'd0, band_step}))
                          : $signed({4'd0, band_step, 1'b0}) + $signed({5'd0, band_step});
    endcase
    drift_found = $signed(table_drift[slot])
                + ($signed({5'd0, integ_next}) - $signed({5'd0, table_integ[slot]}) + band_shift)
                  * $signed({10'd0, n});
    drift_next  = drift;
    if (table_store && table_valid[slot] && (!calibrate || revisit))
      drift_next = drift_found;

    // Band step written with preset codes, in fine units
    if (step_write)
      band_step_next = {2'd0, step_preset} << 2;

    // Code sent
    if (state_next == TRACK) begin
      case (gear_next)
        2'd0:    kick = kick0;
        2'd1:    kick = kick1;
        2'd2:    kick = kick2;
        default: kick = 6'd0;
      endcase
      if (gear_next == 2'(SLOW_GEAR)) begin
        code_next  = integ_next;
        pgain_next = prop;
      end else if (state != TRACK) begin
        // The decision on the entry edge belongs to the settle period, so
        // it gets no kick.
        code_next  = integ_next;
        pgain_next = 4'd0;
      end else begin
        pgain_next = 4'd0;
        if (early)
          code_next = add_limited(integ_next, {kick, 2'b00});
        else
          code_next = subtract_limited(integ_next, {kick, 2'b00});
      end
    end else if (state_next == SEARCH) begin
      code_next  = band_check_next ? 9'd0 : {7'd64, 2'b00};
      pgain_next = 4'd0;
    end
  end

  // State registers
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      timer        <= 5'd0;
      bit_index    <= 3'd0;
      band_check   <= 1'b0;
      search_count <= 5'd0;
      integ        <= 9'd0;
      integ_half   <= 1'b0;
      settled      <= 1'b0;
      gear         <= 2'd0;
      run_length   <= 3'd0;
      last_early   <= 1'b0;
      gear_early   <= 4'd0;
      history      <= 32'd0;
      fill         <= 6'd0;
      early_total  <= 6'd0;
      run_age      <= 5'd31;
      fixed        <= 1'b0;
      calibrate    <= 1'b0;
      measured     <= 1'b0;
      measuring    <= 1'b0;
      measure_band   <= 7'd0;
      measure_turned <= 1'b0;
      measure_stall  <= 3'd0;
      arm            <= 1'b0;
      revisit      <= 1'b0;
      revisit_due  <= 1'b0;
      first_lock   <= 1'b0;
      lock_age     <= 11'd0;
      integ_first  <= 9'd0;
      band_step    <= 9'(4 * BAND_GUESS);
      anchor       <= 3'd0;
      booked_slot  <= 3'd0;
      drift        <= '0;
      edge_sum     <= 9'sd0;
      gear_edges   <= 7'sd0;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      bit_index    <= bit_index_next;
      band_check   <= band_check_next;
      search_count <= search_count_next;
      integ        <= integ_next;
      integ_half   <= integ_half_next;
      settled      <= settled_next;
      gear         <= gear_next;
      run_length   <= run_length_next;
      last_early   <= last_early_next;
      gear_early   <= gear_early_next;
      history      <= history_next;
      fill         <= fill_next;
      early_total  <= early_total_next;
      run_age      <= run_age_next;
      fixed        <= fixed_next;
      calibrate    <= calibrate_next;
      measured     <= measured_next;
      measuring    <= measuring_next;
      measure_band   <= measure_band_next;
      measure_turned <= measure_turned_next;
      measure_stall  <= measure_stall_next;
      arm            <= arm_next;
      revisit      <= revisit_next;
      revisit_due  <= revisit_due_next;
      first_lock   <= first_lock_next;
      lock_age     <= lock_age_next;
      integ_first  <= integ_first_next;
      band_step    <= band_step_next;
      anchor       <= anchor_next;
      booked_slot  <= booked_slot_next;
      drift        <= drift_next;
      edge_sum     <= edge_sum_next;
      gear_edges   <= gear_edges_next;
    end

  // Excess edges of the lock window, oldest last. Entries beyond fill are
  // never read, so the history is not cleared on a window restart.
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      for (int i = 0; i < LOCK_WINDOW; i++)
        edge_history[i] <= 3'd0;
    end else if (edge_shift) begin
      edge_history[0] <= edge_excess;
      for (int i = 1; i < LOCK_WINDOW; i++)
        edge_history[i] <= edge_history[i - 1];
    end

  // Table registers. A store takes the codes of the edge that passed the
  // lock test. An anchor relock in calibration also books its drift count
  // for the entry stored before it.
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      table_valid <= '0;
      for (int i = 0; i < TABLE_SIZE; i++) begin
        table_band[i]  <= 7'd0;
        table_integ[i] <= 9'd0;
        table_drift[i] <= '0;
      end
    end else begin
      if (table_valid_clear)
        table_valid <= '0;
      if (table_store) begin
        table_valid[n - 4'(N_MIN)] <= 1'b1;
        table_band[n - 4'(N_MIN)]  <= band_next;
        table_integ[n - 4'(N_MIN)] <= integ_next;
        table_drift[n - 4'(N_MIN)] <= drift_next;
      end
      if (drift_book)
        table_drift[booked_slot] <= drift_next;
    end

  // ----------------------------------------------------------------------
  // Outputs to the analog side (falling edge)
  // ----------------------------------------------------------------------

  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      n         <= 4'(N_RESET);
      band      <= 7'd0;
      code      <= 9'd0;
      pgain     <= 4'd0;
      upd       <= 1'b0;
      ring_en   <= 1'b0;
      gate_en   <= 1'b0;
      lock      <= 1'b0;
      lol       <= 1'b0;
      range_err <= 1'b0;
    end else begin
      n         <= n_next;
      band      <= band_next;
      code      <= code_next;
      pgain     <= pgain_next;
      ring_en   <= ring_en_next;
      gate_en   <= gate_en_next;
      lock      <= lock_next;
      lol       <= lol_next;
      range_err <= range_err_next;
      if ({band_next, code_next, pgain_next} != {band, code, pgain})
        upd <= ~upd;
    end

  assign fine = code[8:2];
  assign frac = code[1:0];

  // ----------------------------------------------------------------------
  // Register read
  // ----------------------------------------------------------------------

  logic       index_valid;
  logic [2:0] index_slot;
  logic [8:0] index_integ;
  logic [6:0] index_fine;
  logic [1:0] index_frac;
  logic [6:0] index_band;

  assign index_valid = table_index >= 4'(N_MIN) && table_index <= 4'(N_MAX);
  assign index_slot  = 3'(table_index - 4'(N_MIN));
  assign index_integ = index_valid ? table_integ[index_slot] : 9'd0;
  assign index_band  = index_valid ? table_band[index_slot]  : 7'd0;
  assign index_fine  = index_integ[8:2];
  assign index_frac  = index_integ[1:0];

  always_comb
    case (reg_addr)
      3'd0:    reg_rdata = {4'd0, n_reg};
      3'd1:    reg_rdata = {2'd0, gear_held, 1'b0, gear_preset, preset, run};
      3'd2:    reg_rdata = {1'b0, band};
      3'd3:    reg_rdata = {1'b0, fine};
      3'd4:    reg_rdata = {3'd0, gear, range_err, lol, lock};
      3'd5:    reg_rdata = {index_valid && table_valid[index_slot], 1'b0, index_frac, table_index};
      3'd6:    reg_rdata = {1'b0, index_band};
      default: reg_rdata = {1'b0, index_fine};
    endcase

endmodule
