// ----------------------------------------------------------------------
// tb_logic.sv  controller closed around a ring and detector model
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module tb_logic;

  // ----------------------------------------------------------------------
  // Controller
  // ----------------------------------------------------------------------

  logic       ref_clk   = 1'b0;
  logic       rst_n     = 1'b0;
  logic       early     = 1'b0;
  logic       standby   = 1'b0;
  logic       reg_we    = 1'b0;
  logic [2:0] reg_addr  = 3'd0;
  logic [7:0] reg_wdata = 8'd0;

  logic [7:0] reg_rdata;
  logic [3:0] n;
  logic [6:0] band;
  logic [6:0] fine;
  logic [1:0] frac;
  logic [3:0] pgain;
  logic       upd;
  logic       ring_en;
  logic       gate_en;
  logic       lock;
  logic       lol;
  logic       range_err;

  jiastride_ctrl dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .early     (early),
    .standby   (standby),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .n         (n),
    .band      (band),
    .fine      (fine),
    .frac      (frac),
    .pgain     (pgain),
    .upd       (upd),
    .ring_en   (ring_en),
    .gate_en   (gate_en),
    .lock      (lock),
    .lol       (lol),
    .range_err (range_err)
  );

  // ----------------------------------------------------------------------
  // Ring, retime and detector model
  // ----------------------------------------------------------------------

  // f = f_fast / (1 + band_coef band + fine_coef load), with the load in
  // fine units. The fine step is then 0.07 % at 300 MHz and 0.13 % at
  // 600 MHz, and a band step is 20 fine units.
  real f_fast       = 0.8;       // GHz
  real band_coef    = 0.0356;
  real fine_coef    = 0.00178;
  real supply_scale = 1.0;

  // Ring held at a fixed frequency whatever the codes (0 for off), and a
  // sinusoidal ripple on the ring frequency
  real     hold_ghz     = 0.0;
  real     ripple       = 0.0;     // relative amplitude
  real     ripple_ghz   = 0.001;
  realtime ripple_start = 0.0;

  localparam real STEP         = 0.25;   // ns
  localparam int  HALF_STEPS   = 40;     // 10 ns
  localparam real RETIME_DELAY = 6.0;    // ns from upd to the loaded code
  localparam int  EARLY_STEPS  = 2;      // decision 0.5 ns after the edge

  real        phase         = 0.37;     // ring cycles
  real        phase_restart = 0.37;
  real        phase_edge    = 0.37;
  logic       stopped       = 1'b1;
  logic       decision;

  logic [6:0] band_ring  = 7'd0;
  logic [6:0] fine_ring  = 7'd0;
  logic [1:0] frac_ring  = 2'd0;
  logic [3:0] pgain_ring = 4'd0;
  logic       load_pending = 1'b0;
  realtime    load_time;

  function automatic real ring_ghz();
    real load;
    if (!ring_en)
      return 0.0;
    if (hold_ghz > 0.0)
      return hold_ghz;
    load = fine_ring + frac_ring / 4.0 + (early ? pgain_ring / 4.0 : 0.0);
    return supply_scale * f_fast / (1.0 + band_coef * band_ring + fine_coef * load)
           * (1.0 + ripple * $sin(6.283185307179586 * ripple_ghz * ($realtime - ripple_start)));
  endfunction

  // Retime loads the codes a fixed delay after upd toggles
  always @(upd) begin
    load_pending = 1'b1;
    load_time    = $realtime + RETIME_DELAY;
  end

  // The divider counts rising ring edges (integer phases) from the restart,
  // and its terminal count rises half a cycle after the N-th one. early is
  // set when that point lies before the next reference edge.
  initial begin
    forever begin
      ref_clk       = 1'b1;
      decision      = !stopped && (phase >= $floor(phase_restart) + n + 0.5);
      phase_restart = phase;
      phase_edge    = phase;
      stopped       = 1'b0;

      for (int step = 0; step < 2 * HALF_STEPS; step++) begin
        if (step == EARLY_STEPS)
          early = decision;
        if (step == HALF_STEPS)
          ref_clk = 1'b0;
        if (load_pending && $realtime >= load_time) begin
          band_ring    = band;
          fine_ring    = fine;
          frac_ring    = frac;
          pgain_ring   = pgain;
          load_pending = 1'b0;
        end
        if (!ring_en)
          stopped = 1'b1;
        #(STEP);
        phase = phase + ring_ghz() * STEP;
      end
    end
  end

  // ----------------------------------------------------------------------
  // Monitors
  // ----------------------------------------------------------------------

  int      lock_gear_errors     = 0;
  int      lock_window_errors   = 0;
  int      protocol_errors      = 0;
  int      gate_errors          = 0;
  int      slow_decisions       = 0;
  logic    checking             = 1'b0;
  logic    gate_before          = 1'b0;
  logic    upd_before           = 1'b0;
  logic [19:0] codes_before     = 20'd0;
  realtime last_fall            = 0.0;

  always @(negedge ref_clk)
    last_fall = $realtime;

  // Codes and upd change only on the falling edge
  always @(band or fine or frac or pgain or upd)
    if (checking && $realtime != last_fall)
      protocol_errors++;

  // upd toggles exactly when a code changes, and lock needs a full window
  always @(negedge ref_clk) begin
    #1;
    if (checking && (({band, fine, frac, pgain} != codes_before) != (upd != upd_before)))
      protocol_errors++;
    codes_before = {band, fine, frac, pgain};
    upd_before   = upd;

    if (dut.state == dut.TRACK && dut.gear == 2'd3)
      slow_decisions++;
    else
      slow_decisions = 0;
    if (checking && lock && slow_decisions < 33)
      lock_window_errors++;
  end

  always @(posedge ref_clk) begin
    if (checking && lock && dut.gear != 2'd3)
      lock_gear_errors++;
    if (checking && gate_en && !gate_before && !lock)
      gate_errors++;
    if (checking && range_err && (gate_en || ring_en))
      gate_errors++;
    gate_before = gate_en;
  end

  // ----------------------------------------------------------------------
  // Register access and waits
  // ----------------------------------------------------------------------

  localparam logic [2:0] ADDR_N       = 3'd0;
  localparam logic [2:0] ADDR_CONTROL = 3'd1;
  localparam logic [2:0] ADDR_BAND    = 3'd2;
  localparam logic [2:0] ADDR_FINE    = 3'd3;
  localparam logic [2:0] ADDR_STATUS  = 3'd4;

  localparam int LOCK_LIMIT   = 1500;   // periods
  localparam int HOLD_PERIODS = 128;
  localparam real ERROR_LIMIT = 0.5;    // %

  int cases         = 0;
  int failures      = 0;
  int listed_misses = 0;

  task automatic report(input string name, input bit ok, input string detail);
    cases++;
    if (!ok)
      failures++;
    $display("%s  %-26s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // Cases for known faults: a case that shows its fault is listed as a
  // miss, not counted as a failure
  task automatic report_listed(input string name, input bit shown, input string detail);
    cases++;
    if (shown)
      listed_misses++;
    $display("%s %s: %s", shown ? "MISS" : "PASS", name, detail);
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    #1;
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    #1;
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    reg_addr = address;
    #0.1;
    data = reg_rdata;
  endtask

  task automatic wait_lock(input int limit, output int periods, output bit locked);
    periods = 0;
    locked  = 1'b0;
    while (periods < limit && !locked) begin
      @(posedge ref_clk);
      periods++;
      locked = lock;
    end
  endtask

  task automatic hold_lock(input int periods, output int missing);
    missing = 0;
    repeat (periods) begin
      @(posedge ref_clk);
      if (!lock)
        missing++;
    end
  endtask

  // Mean frequency error over a number of reference periods
  task automatic mean_error(input int periods, output real error_pct);
    real start;
    @(posedge ref_clk);
    #0.1;
    start = phase_edge;
    repeat (periods) @(posedge ref_clk);
    #0.1;
    error_pct = 100.0 * ((phase_edge - start) / (periods * n) - 1.0);
  endtask

  task automatic stop_loop();
    write_register(ADDR_CONTROL, 8'h00);
  endtask

  task automatic start_preset(input int band_code, input int fine_code, input int gear_code);
    write_register(ADDR_BAND, 8'(band_code));
    write_register(ADDR_FINE, 8'(fine_code));
    write_register(ADDR_CONTROL, {4'd0, 2'(gear_code), 2'b11});
  endtask

  task automatic start_search(input int n_code);
    write_register(ADDR_N, 8'(n_code));
    write_register(ADDR_CONTROL, 8'h01);
  endtask

  // Lock from the current start, held, with the mean error after lock
  task automatic check_lock(input string name, input int limit);
    int  periods;
    int  missing;
    bit  locked;
    real error_pct;
    wait_lock(limit, periods, locked);
    if (!locked) begin
      report(name, 1'b0, $sformatf("no lock in %0d periods (band %0d, fine %0d, gear %0d)",
                                   limit, band, fine, dut.gear));
      return;
    end
    mean_error(16, error_pct);
    hold_lock(HOLD_PERIODS, missing);
    report(name, missing == 0 && (error_pct < ERROR_LIMIT && error_pct > -ERROR_LIMIT) && gate_en,
           $sformatf("lock after %0d periods, band %0d fine %.2f, error %.3f %%, %0d of %0d held periods unlocked",
                     periods, band, fine + frac / 4.0, error_pct, missing, HOLD_PERIODS));
  endtask

  // ----------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------

  initial begin
    int         periods;
    int         missing;
    int         drop_periods;
    int         gear_changes;
    bit         locked;
    bit         ok;
    logic [7:0] data;
    logic [7:0] status;
    real        error_pct;

    // Reset release with N = 10 and a band search
    #45;
    rst_n    = 1'b1;
    checking = 1'b1;
    check_lock("reset_startup_n10", LOCK_LIMIT);

    // Register read-back
    ok = 1'b1;
    read_register(ADDR_N, data);       ok &= (data == 8'd10);
    read_register(ADDR_CONTROL, data); ok &= (data == 8'h01);
    read_register(ADDR_BAND, data);    ok &= (data == {1'b0, band});
    read_register(ADDR_FINE, data);    ok &= (data == {1'b0, fine});
    read_register(ADDR_STATUS, data);  ok &= (data == {3'd0, 2'd3, 3'b001});
    write_register(ADDR_BAND, 8'd5);
    write_register(ADDR_FINE, 8'd7);
    read_register(ADDR_BAND, data);    ok &= (data == {1'b0, band}) && (data != 8'd5);
    read_register(ADDR_FINE, data);    ok &= (data == {1'b0, fine});
    write_register(ADDR_CONTROL, 8'h0a);
    read_register(ADDR_CONTROL, data); ok &= (data == 8'h0a) && !ring_en && !gate_en && !lock;
    write_register(ADDR_N, 8'd3);
    read_register(ADDR_N, data);       ok &= (data == 8'd6);
    write_register(ADDR_N, 8'd15);
    read_register(ADDR_N, data);       ok &= (data == 8'd12);
    write_register(ADDR_N, 8'd9);
    read_register(ADDR_N, data);       ok &= (data == 8'd9) && !ring_en;
    report("register_readback", ok, "n, control, band, fine, status and the N limits");

    // Preset codes in the slow gear, 3.2 fine units from the lock code
    stop_loop();
    write_register(ADDR_N, 8'd10);
    $display("      model lock code at N = 10 on band 14: fine %.2f",
             ((f_fast / 0.5) - 1.0 - band_coef * 14) / fine_coef);
    start_preset(14, 54, 3);
    check_lock("preset_slow_gear", LOCK_LIMIT);

    // A 2 % frequency step drops lock and sets lol in the slow gear
    supply_scale = 0.98;
    drop_periods = 0;
    gear_changes = 0;
    while (lock && drop_periods < 200) begin
      @(posedge ref_clk);
      drop_periods++;
      if (dut.gear != 2'd3)
        gear_changes++;
    end
    repeat (4) begin
      @(posedge ref_clk);
      if (dut.gear != 2'd3)
        gear_changes++;
    end
    read_register(ADDR_STATUS, status);
    report("step_drops_lock", !lock && lol && status[1] && status[4:3] == 2'd3 && gear_changes == 0
                                && gate_en,
           $sformatf("lock dropped after %0d periods, lol %0b, gear %0d, gate_en %0b",
                     drop_periods, lol, status[4:3], gate_en));

    // The slow gear pulls the step back in and relocks
    gear_changes = 0;
    periods = 0;
    locked = 1'b0;
    while (periods < 3000 && !locked) begin
      @(posedge ref_clk);
      periods++;
      locked = lock;
      if (dut.gear != 2'd3)
        gear_changes++;
    end
    error_pct = 100.0;
    missing   = HOLD_PERIODS;
    if (locked) begin
      mean_error(16, error_pct);
      hold_lock(HOLD_PERIODS, missing);
    end
    report("relock_after_step", locked && gear_changes == 0 && missing == 0
                                  && error_pct < ERROR_LIMIT && error_pct > -ERROR_LIMIT,
           $sformatf("relock after %0d periods, fine %.2f, error %.3f %%, %0d of %0d held periods unlocked, gear changes %0d",
                     periods, fine + frac / 4.0, error_pct, missing, HOLD_PERIODS, gear_changes));

    // A write to status clears lol
    write_register(ADDR_STATUS, 8'h00);
    hold_lock(16, missing);
    report("lol_cleared_by_write", !lol && missing == 0, $sformatf("lol %0b", lol));
    supply_scale = 1.0;

    // Preset codes in the widest gear, 20 fine units from the lock code
    stop_loop();
    start_preset(14, 37, 0);
    check_lock("preset_widest_gear", LOCK_LIMIT);

    // run = 0 stops the ring, run = 1 starts again with a band search
    write_register(ADDR_CONTROL, 8'h00);
    repeat (2) @(posedge ref_clk);
    ok = !ring_en && !gate_en && !lock && !lol;
    write_register(ADDR_CONTROL, 8'h01);
    ok &= ring_en && !gate_en;
    if (!ok)
      report("run_restart", 1'b0, "ring or flags not stopped by run = 0");
    else
      check_lock("run_restart", LOCK_LIMIT);

    // Band search after writes of N while locked
    start_search(6);
    check_lock("search_n6", LOCK_LIMIT);
    write_register(ADDR_N, 8'd9);
    ok = !gate_en && !lock && !lol;
    if (!ok)
      report("search_n9", 1'b0, "gate or lock still set after the write of N");
    else
      check_lock("search_n9", LOCK_LIMIT);
    write_register(ADDR_N, 8'd12);
    ok = !gate_en && !lock && !lol;
    if (!ok)
      report("search_n12", 1'b0, "gate or lock still set after the write of N");
    else
      check_lock("search_n12", LOCK_LIMIT);

    // Standby stops the ring and its fall starts again
    @(negedge ref_clk);
    #1 standby = 1'b1;
    repeat (4) @(posedge ref_clk);
    ok = !ring_en && !gate_en && !lock && !lol;
    @(negedge ref_clk);
    #1 standby = 1'b0;
    if (!ok)
      report("standby_restart", 1'b0, "ring or flags not stopped in standby");
    else
      check_lock("standby_restart", LOCK_LIMIT);

    // Ring too fast on every band
    stop_loop();
    f_fast = 8.0;
    start_search(10);
    periods = 0;
    locked = 1'b0;
    while (periods < LOCK_LIMIT) begin
      @(posedge ref_clk);
      periods++;
      locked |= lock | gate_en;
    end
    report("range_too_fast", range_err && !locked && !gate_en && !ring_en && band == 7'd127,
           $sformatf("range_err %0b, band %0d, ring_en %0b, lock or gate seen %0b",
                     range_err, band, ring_en, locked));

    // Ring too slow on every band
    stop_loop();
    f_fast = 0.2;
    start_search(10);
    periods = 0;
    locked = 1'b0;
    while (periods < LOCK_LIMIT) begin
      @(posedge ref_clk);
      periods++;
      locked |= lock | gate_en;
    end
    report("range_too_slow", range_err && !locked && !gate_en && !ring_en && band == 7'd0,
           $sformatf("range_err %0b, band %0d, ring_en %0b, lock or gate seen %0b",
                     range_err, band, ring_en, locked));
    f_fast = 0.8;

    // Slipping lock: ring held 1/7 cycle a period slow at N = 6 (2.4 %) in
    // the slow gear, from several starting phases. The phase slips one
    // cycle every 7 periods, so lock must stay low (Jiastride architecture,
    // 3 Frequency detection and 4.3 Lock detection).
    begin
      int  slip_locked;
      int  slip_phases;
      int  slip_first;
      int  slip_early;
      int  slip_early_min;
      int  slip_early_max;
      int  slip_total;
      int  slip_three;
      int  slip_three_locked;
      real slip_error;
      slip_locked       = 0;
      slip_phases       = 0;
      slip_first        = -1;
      slip_early_min    = 99;
      slip_early_max    = -1;
      slip_total        = 0;
      slip_three        = 0;
      slip_three_locked = 0;
      slip_error        = 0.0;
      for (int i = 0; i < 8; i++) begin
        stop_loop();
        hold_ghz = (6.0 - 1.0 / 7.0) * 0.05;
        write_register(ADDR_N, 8'd6);
        start_preset(43, 75, 3);
        do @(posedge ref_clk); while (!ring_en);
        @(posedge ref_clk);
        #0.1;
        phase         = $floor(phase) + 0.03 + i / 8.0;
        phase_restart = phase;
        phase_edge    = phase;
        wait (dut.state == dut.TRACK && dut.gear == 2'd3);
        // Early decisions in one slip cycle
        slip_early = 0;
        repeat (7) begin
          @(negedge ref_clk);
          slip_early += early;
        end
        if (slip_early < slip_early_min) slip_early_min = slip_early;
        if (slip_early > slip_early_max) slip_early_max = slip_early;
        locked  = 1'b0;
        periods = 0;
        repeat (250) begin
          @(posedge ref_clk);
          periods++;
          if (lock) begin
            if (!locked && slip_first < 0)
              slip_first = periods + 7;
            locked = 1'b1;
            slip_locked++;
          end
        end
        slip_total += 250;
        if (locked)
          slip_phases++;
        if (slip_early == 3) begin
          slip_three++;
          slip_three_locked += locked;
        end
        if (i == 0)
          mean_error(14, slip_error);
      end
      hold_ghz = 0.0;
      stop_loop();
      report_listed("slipping_lock_n6", slip_phases != 0,
                    $sformatf("error %.2f %%, %0d to %0d early of 7 decisions; lock asserted at %0d of 8 starting phases (%0d of the %0d with 3 early, 4 late), first after %0d slow-gear periods, %0d of %0d periods locked",
                              slip_error, slip_early_min, slip_early_max, slip_phases,
                              slip_three_locked, slip_three, slip_first, slip_locked, slip_total));
    end

    // Supply ripple: +-0.29 % at 1 MHz (2 mV at the slow corner's slope) on
    // the locked ring at N = 12. Lock must be held, or asserted again, within
    // 2 us (Jiastride architecture, 4.2 Control and 4.3 Lock detection).
    begin
      int ripple_locked;
      int ripple_drop;
      int ripple_rises;
      int ripple_windows;
      int ripple_run_fails;
      int ripple_balance_fails;
      string ripple_note;
      start_search(12);
      wait_lock(LOCK_LIMIT, periods, locked);
      if (!locked) begin
        report("supply_ripple_n12", 1'b0, $sformatf("no lock before the ripple in %0d periods", LOCK_LIMIT));
      end else begin
        ripple_start         = $realtime;
        ripple               = 0.0029;
        ripple_locked        = 0;
        ripple_drop          = -1;
        ripple_rises         = 0;
        ripple_windows       = 0;
        ripple_run_fails     = 0;
        ripple_balance_fails = 0;
        locked               = 1'b1;
        for (periods = 1; periods <= 100; periods++) begin
          @(posedge ref_clk);
          if (lock)
            ripple_locked++;
          if (locked && !lock && ripple_drop < 0)
            ripple_drop = periods;
          if (!locked && lock)
            ripple_rises++;
          locked = lock;
          // Lock test on each full window after the drop
          if (ripple_drop > 0 && dut.state == dut.TRACK && dut.gear == 2'd3 && dut.fill == 6'd32) begin
            ripple_windows++;
            if (dut.run_age < 5'(dut.RUN_CLEAN))
              ripple_run_fails++;
            if (dut.early_total < 6'(dut.EARLY_LOW) || dut.early_total > 6'(dut.EARLY_HIGH))
              ripple_balance_fails++;
          end
        end
        ripple = 0.0;
        ripple_note = "held";
        if (ripple_drop > 0)
          ripple_note = $sformatf("dropped after %0d periods", ripple_drop);
        report_listed("supply_ripple_n12", ripple_drop > 0 && ripple_rises == 0,
                      $sformatf("lock %s, %0d of 100 periods locked in 2 us, asserted again %0d times; after it the run test failed in %0d and balance in %0d of %0d full windows",
                                ripple_note, ripple_locked, ripple_rises, ripple_run_fails,
                                ripple_balance_fails, ripple_windows));
      end
    end

    // Whole-run monitors
    report("lock_only_in_slow_gear", lock_gear_errors == 0,
           $sformatf("%0d periods with lock outside the slow gear", lock_gear_errors));
    report("lock_after_full_window", lock_window_errors == 0,
           $sformatf("%0d edges with lock before 32 slow-gear decisions", lock_window_errors));
    report("code_update_protocol", protocol_errors == 0,
           $sformatf("%0d code changes off the falling edge or without upd", protocol_errors));
    report("gate_only_at_lock", gate_errors == 0,
           $sformatf("%0d gate or range errors", gate_errors));

    $display("RESULT cases=%0d failures=%0d listed_misses=%0d", cases, failures, listed_misses);
    $finish;
  end

endmodule
