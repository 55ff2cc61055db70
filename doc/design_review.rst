.. ----------------------------------------------------------------------
.. design_review.rst  findings of the plan reviews and their cover
.. ----------------------------------------------------------------------

=============================
Jiastride design review table
=============================

1 First review
==============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case,
and the plan was changed before design started. The last column names the test
or run that covers the finding in this project, or says that none exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Code loads strobed by the divider at three quarters of the count never
       happen after a write of N from 6 to 12, because the ring is still slow
       and the strobe falls after the next restart.
     - fatal
     - The logic toggles an update flag with its outputs on the falling edge
       of ref_clk; retime synchronises it with two ring-clocked flops and loads
       on the next ring edge. ring_en goes straight to the ring.
     - retime testbench (code change at 150 and 500 MHz ring clock, every
       line on one edge); bench lock, whose post-processing fails a run with
       two code changes in a reference period; logic testbench cases on
       writes of N (write_n6_to_n12 and others).
   * - 2
     - The integral's integer part moved inside the limit cycle, giving an
       8-period cycle over three codes and a spur of -23.5 dBc at N = 12.
     - fatal
     - Proportional path from sa_flop through retime, quarter-unit
       resolution of p and I through a modulator in retime, and a small
       integral rate.
     - Built in retime and the logic. Rows spur (model bench) and
       dither_pp (loop bench).
   * - 3
     - One decision cannot rank bands closer than 0.5/N, so relock from 12 to
       6 by band search ends 5.5 % slow and takes 2.5 to 3.7 us.
     - serious
     - Codes for every N are calibrated at reset and stored; a write of N
       loads them.
     - Logic testbench cases reset_code_table, write_n10_to_n6,
       write_n6_to_n12, write_n12_to_n6 and write_n8_to_n12; row relock_n
       (model bench).
   * - 4
     - Coverage sized at 1.14 V only leaves the slowest setting near 301 MHz
       at ff, -40 C and 1.26 V, so N = 6 cannot lock there.
     - serious
     - Slowest setting sized at 1.26 V, fastest at 1.12 V.
     - Rows reach_low_fast_supply and reach_high_droop (bench osc).
   * - 5
     - A band capacitance ratio of 3.5 spans only 2.0 to 2.1 in frequency
       over the corners.
     - serious
     - Band ratio of at least 4.8 referred to the smallest node capacitance
       with wiring.
     - Rows coverage_low, coverage_high and band_overlap (bench osc).
   * - 6
     - Lock qualified in the fast gear ungates the clock with 13.9 ps of
       dither.
     - serious
     - The lock test runs only in the slow gear, from its entry.
     - Logic testbench case on lock outside the slow gear.
   * - 7
     - The fine-end rule hopped the wrong way and too far, so the loop walked
       to band 127 and never locked.
     - serious
     - Hop in the direction asked, fine code moved by the band step and two
       units slower; gear unchanged.
     - Logic testbench case band_hop_drift. A hop on transistors is not
       simulated yet (signoff/pending).
   * - 8
     - A whole-loop transistor run from preset codes needs 60 to 84 periods,
       32 to 76 minutes a corner.
     - serious
     - Model settling at every corner, ten transistor periods started in
       lock, and one whole-loop lock at the typical corner.
     - Bench lock (row lock_transistors_typ) and the loop bench's ten
       periods from a slow preset (row lock_transistors).
   * - 9
     - Droop recovery exceeds 10 us at the slow corner with a 40 ps offset on
       the slowing side.
     - serious
     - Integral rate set from the slow slope; offset under 10 ps on the
       slowing side; gains scaled by N and the band code. Built: gains set
       by N, and the slow gear's integral step halved once lock has been
       held for 64 periods, so a droop meets the settled pull and every
       start relocks at the full step (scaling by the band code was tried
       and cost the relock; design note on the droop floor at slow).
     - Row droop_recovery (model bench, 20 mV droop at every N after a
       settled lock); logic case slow_gear_settled_step.
   * - 10
     - In phase lock a fixed restart-to-sample offset moves the lock phase,
       not the mean frequency.
     - minor
     - The offset budget guards the slipping balance point.
     - Row lock_accuracy (model bench).
   * - 11
     - The inverter drive differs 1.75 to 1.89 times between the slow and fast
       corners, so a band ratio of 4.5 still leaves the slowest band above
       300 MHz at fast.
     - serious
     - Band ratio of at least 4.8, sized after the ring's spread is measured.
     - Coverage rows (bench osc).
   * - 12
     - A 3.6 to 4 times spread of the fine step forces 8 to 10 ps of dither at
       N = 6 if the fine range is kept at the fast corner.
     - serious
     - Fine unit switched with the band MSBs as the first lever; gains chosen
       by a model sweep of lock, spur and dither together.
     - Rows fine_range (bench osc) and fine_step (bench fine); row
       dither_pp (loop bench).
   * - 13
     - In the fast gear the model's return time spans 2 to 28 periods with the
       preset phase, so one decision moves the agreement figure by 4 to 50 %.
     - serious
     - Widest gear held, the same preset phase in both runs, about 40
       periods.
     - Row model_agreement (loop bench), now in gear 2 from a start ahead
       of the lock phase (design note on the loop bench).
   * - 14
     - Lock stays asserted for 4 to 9 periods after a droop begins.
     - minor
     - Stated; lock accuracy is defined after lock at steady supply.
     - Logic testbench case on lock drop after a frequency step.

2 Second review
===============

A second reading of the plan and the specification found four more cases.
Nothing was simulated in that review. Each case is entered below with what
this project has done about it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A 2 mV, 1 MHz supply ripple at the slow corner moves the ring by 0.035
       cycle a period, more than the slow gear can follow, so decisions stay
       on one side for more than four periods, the run test fails in every
       window and the tile clock is never ungated.
     - serious
     - Proposed: qualify lock by counting ring edges over 40 reference
       periods against 40 N.
     - Shown by the logic testbench (case supply_ripple_n12, a listed miss):
       at N = 12 lock dropped after 8 periods and was not asserted again in
       2 us. Still open; listed in signoff/pending.
   * - 16
     - A band hop with the clock running closes a band switch on a high node,
       and charge sharing pulls the node through threshold, giving a short
       pulse on clk_tile.
     - serious
     - Proposed: switch each node's band capacitors only while that node is
       low; a transistor bench of the 63 to 64 hop in both directions.
     - Band hops are built in the controller (logic testbench case
       band_hop_drift), but retime still switches every band bit on one
       ring edge and no transistor bench of a hop exists (signoff/pending).
   * - 17
     - Stored codes of an unused N go stale as supply and temperature move,
       so a later write of that N takes about 2.3 us.
     - serious
     - Proposed: correct the new entry by the current N's drift since storage.
     - Logic testbench case stale_codes_n8_to_n12: with the stored codes
       16 units from lock, the corrected load lands 0.75 units from it.
   * - 18
     - At a slipping error of -1/7 cycle a period the decisions repeat as 3
       early and 4 late, which passes both the run and the balance test, so
       lock can be asserted 2.4 % off target.
     - serious
     - Proposed: also require the ring edges counted over the window to equal
       N times its length.
     - Shown by the logic testbench (case slipping_lock_n6, a listed miss):
       at a steady -2.38 % error lock was asserted in bursts at 4 of 8
       starting phases, those that give 3 early and 4 late decisions. Still
       open; listed in signoff/pending.

3 Review of the first loop
==========================

The first loop was reviewed again once every block had been built, from its
waveforms. Each finding below was shown in a simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The adc_bridge into the logic passed every ref_clk edge through the
       unknown state, so the controller stepped twice on each falling edge,
       retime missed the update toggle and the ring kept its code. None of
       the nine whole-loop runs before was a test of the design.
     - fatal (testbench)
     - Both thresholds of every bridge at vdd/2.
     - Bench lock: its post-processing fails a run in which any reference
       period holds more than one code change.
   * - 20
     - From fine 63 and a first decision at 0.96 cycle, the slow gear first
       moved the wrong way and rang with 33-period half swings, so lock was
       not asserted in 1060 ns.
     - serious
     - The whole-loop run starts from standby at fine 58 with the first
       decision 0.025 cycle from the lock phase; larger starts belong to the
       acquisition gears.
     - Bench lock (lock at 0.80 us); design note on the slow-gear start.
       The slow gear's damping is judged by the droop and relock rows.
   * - 21
     - Off band bits swing about half a volt below ground, so the off
       capacitance moves with corner and temperature.
     - minor
     - None needed for coverage: the carry steps are 1.09 to 1.23 times the
       mean step and the least overlap is 3.4 %. A hop across a carry can
       land up to about 4 fine units off.
     - Bench osc; the hop across a carry is listed in signoff/pending.
   * - 22
     - retime settles its last decoder line after the next edge at 1.4 GHz.
     - serious
     - Every serving band stays below 0.66 GHz at every corner, but band 0
       runs 1.44 GHz at fast and 1.26 V and is reached by the band search's
       last trial and by an unreset retime at power-up.
     - Bench osc; retime at 1.44 GHz at the fast corner is listed in
       signoff/pending.
   * - 23
     - A 20 mV droop lengthens the period by 3.0 to 3.65 %, against the 1.8
       to 2.9 % first assumed, and the model's supply slope was a guess.
     - serious
     - The droop bench steps the ring's controls with its supply; the model
       bench fits the supply slope at every corner; the stored band must
       leave 3.7 % of fine range on the fast side.
     - Bench droop (9.62 % least stretch for 60 mV); the fit in the model
       bench. The band search leaves the lock code at fine 64 or slower, but
       no bench measures that margin yet (signoff/pending).
   * - 24
     - The detector wraps every ring cycle, so the lock test of runs and
       balance passed slips, orbits and a false lock 1.3 % off after a wake.
     - fatal
     - A Johnson counter of ring edges (cell edge_count), sampled on the
       reference edge. Lock needs a zero edge sum over the window and is
       held while it stays zero; a slipped cycle holds the gear and moves
       the integral code. This departs from the plan's lock test.
     - Logic bench (the four cases of the slip listed before now pass);
       model bench; bench lock at typ; design note on the ring-edge count.
   * - 25
     - The proportional kick in the slow gear's limit cycle moves the period
       by 5.4 ps at slow, and the dither reaches 10.7 ps against 8 ps.
     - serious
     - Not yet changed. A smaller kick at N = 10 must be checked against
       the damping, the spur and the whole-loop start.
     - Bench cycles (limit-cycle run); listed in signoff/pending.
   * - 26
     - A preset start in an acquisition gear still stepped gears on the run
       test alone, so the model's preset start at N = 6 held an eight-period
       limit cycle in gear 2 for 21 us at typ and its spur was not measured.
     - serious
     - Preset starts in gears 0 to 2 step gears by the rule of starts from
       stored codes (balance test and edge count); slow-gear and held-gear
       starts send the codes they sent before.
     - Logic bench (case preset_gear2_cycle_n6 and the held twin cases);
       model bench at typ, slow and fast (spur met at every corner).
   * - 27
     - The loop bench judged the return by the integral code through the
       fitted law, whose local error of up to 0.3 % entered the transistor
       figure, and gear 0 settles into limit cycles of four to seven periods.
     - moderate
     - Both runs are judged by the ring's own mean over six-period windows,
       with the ring fitted near the lock code. The row stays open at typ
       and slow, where model and transistors settle into different cycles.
     - Bench loop at typ, slow and fast; design note on the loop bench's
       mean; listed in signoff/pending.
   * - 28
     - The reference edge can sample the ring-edge count just after a rising
       ring edge and read one edge short for a period, and the controller
       then moves the integral code by a whole cycle and back.
     - serious
     - The count is captured in the ring domain on the fall of the
       divider's load strobe and taken by the controller in one flop
       (finding 30).
     - edge_count_tb.sp; bench loop at typ; design note on the capture of
       the ring-edge count.
   * - 29
     - Retime switches every band bit on one ring edge, so most band
       switches turn while their node is high: the hop cycle's period moves
       by up to 5.8 % and a plate turned off over a high node keeps a memory
       of 0.072 %. The controller's band step of 20 fine units is about half
       the ring's step at typ.
     - serious
     - Not yet changed. Node-gated switch gates removed the memory in a
       trial, but the trial cell shifts the lock code and leaves an off
       bit's gate floating; the band step must be measured at calibration.
     - make band-hop; design note on the band hop; listed in
       signoff/pending.

4 Review of the built design
============================

Once the logic, the model and the corners were built, the design was read
again as built (controller, cells, benches and notes) for faults at limits,
errors and mode changes, and the CI run and some controller cases were run
beside it. Nothing else was simulated by that review. Its twelve findings
are numbered 30 to 41 here. Findings 30, 31, 32, 34, 39 and 40 are
repaired in the controller, the ring and the ring-domain cells, each with
the case that showed it. Finding 41 is not built and stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - ref_clk samples the ring-edge count while it may change. A wake at an
       N whose first decision puts the reference edge on a count change reads
       one edge short, the integral moves by 8 to 18 units, and the first
       gear window is held, which costs about 0.16 us of the wake's margin.
       The loop bench saw -72 and then +72 quarter units from the same race.
     - serious
     - edge_count captures the count after the second ring edge that
       follows the restart, on the fall of the divider's load strobe, and
       holds it for a reference period. The controller takes it in one
       flop, which keeps the count's latency.
     - edge_count_tb.sp with the reference edge stepped over a ring cycle
       in 20 phases at 150 MHz, 600 MHz and 1.4 GHz, at typ, slow and
       fast; the first cell misread at typ. Bench loop at typ, slow and
       fast in the CI run of 8a121d3: no edge-count move of the integral in
       the return runs on transistors or the model, and N edges in every
       period of the ten-period runs. Design note on the capture of the
       ring-edge count.
   * - 31
     - A band hop moves the fine code by a constant 20 units, while the ring
       cell's band step is 27 to 28 units on average and 33, 43 and 25 at
       the 63/64 carry (typ, slow, fast). A hop up leaves the ring 0.7 to
       1.5 % slow, lock drops, and the walk back is booked as drift.
     - serious
     - Calibration measures the band step at its first N by a hop to the
       neighbouring band and a relock there. Hops move the fine code by the
       measured step and two units slower, and the drift count takes a band
       difference at the measured step (design note on the band step
       measured at calibration). A hop across a carry whose step exceeds the
       measured one by 6 units or more still loses lock. Register 6 takes
       the step with preset codes. In the ring cell each band switch is
       driven from a latch that follows its band line only while its node
       and the node two stages back are low, with a keeper, so every switch
       turns in its own node's low phase (design note on the band hop).
     - Logic cases band_step_b27 to drift_after_hop_b35 (steps of 27 and 35
       units, hops both ways, drift count across a hop) and
       band_hop_up_written_step; carry cases of 33, 43 and 25 units are
       listed misses where they lose lock or move the ring faster. make
       band-hop at typ, slow and fast: no switch turns while its node is
       high, no runt, band 63 within 0.011 % after two hops (27 of 49
       switches turned over a high node, and 0.072 %, on the cell before).
   * - 32
     - The code table and the drift base are refreshed from the code of every
       locked period, so after a sustained droop they hold the drooped code,
       and a standby or a write of N soon after the supply returns loads a
       code about 3.3 % fast.
     - serious
     - An entry is stored at the first lock of a start and otherwise only
       after 2048 periods (41 us) of held lock, and the drift count moves
       only on a store (design note on table refresh after a long lock).
     - Logic cases code_table_refresh, droop_standby_wake_n10 and
       droop_write_n10_to_n8; bench model, table run, wake after a droop at
       N = 12 (row relock_wake).
   * - 33
     - The model bench printed only the largest droop return of N = 6, 9 and
       12, so the 2 us floor of droop_recovery was judged on the slowest
       case alone, and N = 10, with the largest slow-gear slew, was not run.
     - serious (bench)
     - The model bench prints every case's figure under the row's name, with a line naming the case, and runs the 20 mV droop at every N from 6 to 12.
     - Bench model at typ, slow and fast (row droop_recovery judges seven returns at each corner); design note on the model's run time.
   * - 34
     - clock_gate's enable synchroniser and latch and retime's update
       synchroniser have no reset, and after reset the ring starts on
       retime's power-up codes (up to 1.44 GHz at fast), so clk_tile can
       pulse while gate_en and lock are low.
     - serious
     - clock_gate sets its two enable flops to a low enable while ring_en
       is low, and its latch, open while the stopped ring rests low, takes
       that enable. retime sets its update synchroniser so that its code
       latches follow ctrl's codes while ring_en is low and load once more
       in the first ring cycle.
     - make powerup (design note on the power-up reset): one clk_tile edge
       with gate_en low on the cells before, none after, at fast.
   * - 35
     - The model woke only at N = 12 and relocked only among 6, 8 and 12,
       while the rows hold for any N, and the slow gear's limit cycle and
       the stored codes differ from N to N.
     - serious (bench)
     - The model wakes at every N with +2 % and -2 % drift and writes N over steps that include 6 to 12, 12 to 6, 8 to 12 and every N. The wakes missed 2 us at typ (one case) and fast (five cases), which stands in signoff/pending.
     - Bench model at typ, slow and fast (rows relock_n and relock_wake); design note on the wakes at every N; listed in signoff/pending (relock_wake).
   * - 36
     - In the loop bench gear 0 kicks 29 fine units against a ten-unit
       offset, so the first kick overshoots, and model and transistors
       settle into limit cycles of four to seven periods that differ. The
       row was met at fast only. This revises finding 13.
     - serious (bench)
     - The return is compared in gear 2, held, from ten fine units slow with the ring started ahead of the lock phase, so the first kicks slow the ring further and the return takes several periods. Both runs are judged on two-period means from the same start phase.
     - Bench loop at typ, slow and fast (row model_agreement); design note on the loop bench.
   * - 37
     - signoff starts one run a core in the order of the limits file's rows,
       and the 54-minute lock run started 31 to 41 minutes in, behind about
       300 core-minutes of osc and fine runs, so CI took 104 minutes of its
       120.
     - serious
     - The limits file starts the longest runs first. The cycles bench is merged into the loop bench, the ring benches drive their code lines through kit resistors and hold each code for fewer cycles, and the loop model bounds its own time step, so that it steps finely only at edges.
     - The CI run and the table of bench times in the README.
   * - 38
     - The slip correction moves the integral for every lost cycle, so a
       droop leaves the ring fast for a while after the supply returns and
       part of the lost cycles are paid back.
     - moderate (no row)
     - The model bench runs a 60 mV droop of 1 us at N = 10 and prints the cycles lost, the overspeed after the supply returns and the cycles paid back, which the README gives. No row judges them.
     - Bench model (figures droop60_lost_cycles, droop60_overspeed_pct and droop60_paid_cycles).
   * - 39
     - Writing the N already running restarts acquisition and gates clk_tile
       for about 1.1 us.
     - minor
     - A write of the N already running outside calibration raises no start
       (design note on a write of the running N).
     - Logic case write_running_n12.
   * - 40
     - The drift count starts at the first lock after calibration, so entries
       calibrated early carry whatever the supply or temperature moved
       during the sequence, and a later write of N can miss 2 us.
     - serious
     - Calibration relocks its first N from the stored codes after each
       further N and books the drift found there for the entry stored just
       before (design note on the drift count from the first stored entry).
     - Logic cases calibration_drift_write_n6 to
       calibration_drift_write_n12; bench model, calibration run (rows
       lock_accuracy and relock_n).
   * - 41
     - While the reference stops, the controller stops too, so lock and the
       gate stay asserted, and a gap that aliases in the 3-bit count sets no
       lol.
     - minor (no row)
     - Not built yet. A reference-activity check in the ring domain is
       later work.
     - Listed in signoff/pending (reference_activity).

5 Review of the loop after the repairs
======================================

After the repairs of section 4 and the verification budget were built, the
controller, the ring cell's band switches, the model bench and the notes
were read once more, and the CI run was repeated on a clean clone. Nothing
else was simulated by that review. Its five findings are numbered 42 to 46
here. None is built yet. Each stands in signoff/pending under its own key
until the change and the case named in its last column exist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The slow gear halves its integral step only after 64 locked periods
       of a start, and the model bench and the logic testbench droop 64 to
       70 periods after lock. A droop that comes earlier, when the gate
       opens and the tile draws its load step, is returned at the full
       step. The model fitted at slow with the droop 37 periods after the
       first lock returned N = 10 in 1.78 us, under the 2 us floor.
     - serious
     - Not built yet. The floor must hold for a droop at any lock age. In
       lock the integral's slew (bang-bang step and slip path together) is
       to be bounded so that the largest fine step at slow cannot return a
       20 mV droop in under 100 periods.
     - Not built yet. Planned: bench model, the 20 mV droop at every N and
       corner both from the period in which the gate opens and from a
       settled lock (row droop_recovery). Listed in signoff/pending
       (review_droop_any_age).
   * - 43
     - N = 7 is stored during calibration and standby comes before the
       anchor's relock. The ring drifts 2 % while stopped. At the wake the
       anchor relocks, and the drift it finds is booked to the entry of
       N = 7, whose codes are from before the standby, so every later load
       of N = 7 is 2 % off until the table is cleared.
     - serious
     - Not built yet. A stop while an anchor relock is due must not book
       the stop's drift to the entry stored before it. That entry is to be
       calibrated again after the wake.
     - Not built yet. Planned: logic case of a standby just after an entry
       is stored during calibration, 2 % drift while stopped, then writes
       into and out of that N. Listed in signoff/pending
       (review_standby_in_calibration).
   * - 44
     - A die whose ring cannot reach 600 MHz stores N = 6 to 11 and fails
       its search at N = 12. The controller then stays in FAIL with
       calibrate set, ignores writes of any other N, and restarts the same
       failing N on run off and on. If N = 6 fails, N = 7 to 12 are never
       tried.
     - serious
     - Not built yet. Calibration is to record the range error of each N
       and go on to the next. A write of a calibrated N starts normally,
       and a write of a failed N keeps the gate shut and range_err set.
     - Not built yet. Planned: logic cases of a ring too slow for N = 12
       alone and too fast for N = 6 alone, each followed by writes.
       Listed in signoff/pending (review_one_n_out_of_range).
   * - 45
     - After the 64-period settle at N = 12, a supply ripple of about 2 mV
       at 1 MHz slips a cycle within the 32-period window at the halved
       step, so lock falls and lol is set. On the model fitted at typ and
       slow the same ripple left lock asserted in 7 % of the periods while
       the 16-period mean stayed within 0.5 %. The slip path and the
       integral form a second loop on phase with no damping term.
     - serious
     - Not built yet. The mode is to be found first (its natural period
       and damping from the gains and from the model) and repaired at its
       cause. Lock must then hold through ripple of a few mV between 0.5
       and 5 MHz at every N.
     - Not built yet. Planned: logic cases and model cases of 2 and 5 mV
       ripple at 0.5, 1 and 5 MHz in lock. Listed in signoff/pending
       (review_ripple_lock).
   * - 46
     - The drift count is set from the running code only when the code
       table is stored (the first 32 locked periods of a start, then every
       2048). Drift that arrives in between is carried whole into the
       codes that the next write of N loads.
     - moderate
     - Not built yet. The drift count is to follow the running code in
       lock, from an average long enough that a droop is not taken as
       drift (finding 32).
     - Not built yet. Planned: logic case of a 2 % drift ramped over
       10 us in lock at N = 12, then writes of N = 6 and 9. Listed in
       signoff/pending (review_drift_between_stores).

6 Review of the ring before its drawing
=======================================

Before the ring is drawn, a cell with one band-switch latch for two nodes
was tried, first reverted and then adopted as the cell to be drawn (design
note on one band latch for two nodes, section 7). On the
way, the window that opens each latch was timed for the first time in a
scratch copy of the ring's tuning deck with a band bit toggled at phases unrelated
to the ring (schematic, slow at 1.12 V and 125 C near 630 MHz, fast at
1.26 V and -40 C near 1.27 GHz). Its one finding is numbered 47. Findings
48 to 52 came from the drawing of the band bank, the floorplan, the
faults and the dither at slow, and finding 53 from the first loop bench
runs of the chosen cell at typ and fast, which finished only once KLU
shortened the whole-loop decks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - The rule of the band switches is that a switch turns only in its
       own node's low phase and has settled two stage delays before the
       node rises. The window gate that opens a latch closes 480 to 558 ps
       after its closing stage rises at slow near 630 MHz, against two
       stage delays of 228 ps, so a band line that moves late in a window
       can turn a switch while its node rises or is high. The cell with a
       latch a node closes its windows 486 to 548 ps after the closing
       stage rises there, as the paired cell did. At fast the
       close takes about the two stage delays that the rule sets aside.
       The band hop bench does not see it, because its hops run at 179 to
       420 MHz.
     - moderate
     - The window closes two stage delays after it opens, on the far
       node's tap through a close buffer, and the pairs were rearranged so
       that no window waits on a clock buffer's tap (design note on the band
       latch windows).
     - make band-windows (window timing bench at slow, 1.12 V, band 0 and at
       fast, 1.26 V, band 0, with the tap and close line estimates): every
       window closes 0.43 to 2.83 stage delays before each node it serves
       rises, and 0.32 or more with 20 % less node wire. The band hop from
       band 0 to 1 and back near 590 MHz at slow turned no switch over a
       high node. Up to 2 of 18 gate-line moves still finish while a served
       node rises, listed in signoff/pending (band_gate_line_late).

7 Review of the ring cell before its drawing
============================================

One more review read the ring cell, its floorplan, band latch, band hop and
reference's pull notes, the assembly's loads on the ring and the kit's
Magic and netgen set-up (no simulation) before the ring is drawn, and
repeated the CI run on a clean clone. Its findings continue the numbering.
Findings 54 and 55 came from the drawing of the ring's parts and of the
whole cell, and from its first extracted runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - Bits 0 and 1 of every band bank are cap_cmim of 1.37 and 1.96 um
       squares, under the 2.00 um least size of the kit's Magic PCell,
       which draws 2.00 um instead and only prints a message. LVS would
       then fail on the area, the bank would not be binary, and bit 0's
       top plate would hold no via inside the PCell's inset.
     - serious
     - The drawing script's first part draws one bank: bits 0 to 3 by the
       PCell with wmin and lmin of 1.14 um (bit 0 with a 0.1 um contact
       inset), bits 4 to 6 from layers (design note on the drawing of the
       band bank). The kit's cut from the MIM to TopMetal1 is on the Vmim
       layer, not TopVia1, so the cuts are counted on Vmim.
     - make layout-parts, run by make test: extracted sizes equal to the
       schematic's (0.00 % area error), 1 to 64 Vmim cuts over every plate
       with at least 0.475 um of MIM around them, DRC and LVS clean.
   * - 49
     - The windows' far tap lines, 25 to 39 um from one slice to another,
       and the clock taps' lines to their buffers were in neither the
       floorplan nor the schematic, and the windows closed after the node
       they protect had risen at the top of the served range.
     - serious
     - Tap and close lines planned slice by slice and their estimates put
       in the schematic's wire wrapper; the window closes on the far
       node's tap through a close buffer; clock taps of their own (design
       note on the band latch windows).
     - make band-windows, as for finding 47.
   * - 50
     - The ring's schematic held 29 ideal capacitors as wire estimates, so
       it could not be the LVS source of the drawn ring, and both circuit
       faults patched it, so once every bench simulates the extracted ring
       neither fault would reach a bench.
     - serious
     - The estimates sit in spice/ring_wire.spice, a level above the ring
       that only the schematic's benches include, on the instance's inner
       nets by hierarchical name. The circuit faults patch the divider
       (design note on the faults in cells that stay schematic).
     - tests/test_ring_wire.py: no ideal element in the ring's netlist,
       every estimate on a net of the ring; the faults of
       signoff/jiastride.toml, caught by droop_recovery at slow in CI.
   * - 51
     - The dither figure at slow (7.58 ps against 8 ps) lies inside the
       whole-loop decks' own numerical spread: with codes held, the
       open-loop core spreads its cycles by 1.8 to 1.9 ps at the decks'
       tolerance, and the slow window is not a settled limit cycle.
     - serious
     - Not built yet. The decks' tolerance is to be chosen from a ladder of
       held-code runs and the dither read from a settled limit cycle, on
       the drawn ring.
     - Not built yet. Planned: make ref-pull over a ladder of tolerances
       and the loop bench's dither from a settled window (the work on the
       whole-loop decks' tolerance). Listed in signoff/pending
       (dither_window_slow).
   * - 52
     - The node wire estimate was 2 to 2.5 fF too heavy (bottom plates
       under-counted, the strap over the rims and over the node's own top
       plates over-counted, the branches to the stacked plates left out),
       more than the margin it left at band 0, slow and 1.12 V.
     - moderate
     - Estimate corrected to 18.5 fF and bracketed by 20 % each way; the
       stage width is a parameter of the drawing script (design note on the
       ring's floorplan, sections 3 and 4.1).
     - osc bench at slow and 1.12 V on the cell to be drawn: 674.0, 641.7
       and 612.3 MHz on band 0 with 14.8, 18.5 and 22.2 fF. The extracted
       node against the estimate is recorded when the ring is drawn.
   * - 53
     - On the cell chosen for the drawing the loop bench at fast reads
       model_agreement 27.0 %, over its 20 %: from ten fine units slow in
       gear 2 the fitted model takes four early decisions where the
       transistors take three, and returns one reference period later.
       The transistor return is the same with and without KLU to nine
       digits, so the miss is the cell's fit, not the solver's.
     - moderate
     - Not repaired. The model's response to gear 2 at fast is to be
       traced from the return waves (the fit's dither weight is 1.18 fine
       units at fast against 0.91 and 0.93 at typ and slow) with the work
       on the whole-loop decks' tolerance.
     - Loop bench at fast (design note on CI on a slower machine, section
       6.3). Listed in signoff/pending (jiastride:spec:model_agreement).
   * - 54
     - The drawn parts load each ring node more than the floorplan's count:
       the stage's output 2.39 fF against 1.02 fF (Metal1 coupling of the
       kit cell's shared drain column to its source columns), the bank
       slice 9.76 fF against 7.75 fF at band 0 (Metal1 source and drain
       strips of the bit 6 and bit 5 switches), the fine column 3.67 fF
       against 3.42 fF. Together about 3.6 fF over the 18.5 fF estimate,
       near the 22.2 fF at which band 0 at slow and 1.12 V reads 612.3 MHz.
     - moderate
     - Drain vias only at the ends of the stage's drain column, half
       contact coverage on the bit 4 to 6 switches (1.6 fF less), the fine
       column's node strap on Metal2 with the control lines crossing it on
       Metal3 (1.5 fF less than a Metal3 strap), drain pads at their least
       area (design note on the drawing of the ring's parts). The stages
       are widened by the script's parameters if the extracted ring misses
       630 MHz on band 0 at slow and 1.12 V.
     - Parts extracted alone (make layout-parts for DRC and LVS, scratch
       pex runs for the loads), then the drawn ring: 19.37 to 21.53 fF a
       node (design note on the drawn ring cell, Table 4).
   * - 55
     - The drawn and extracted ring reads 612.4 MHz at slow and 1.14 V on
       band 0 with no fine load, 0.70 of its bare schematic, and 590.7 MHz
       at 1.12 V, under the 600 MHz that the clock generator's droop row
       asks there. The stage width, a parameter of the drawing script,
       reached the stage cells but not the slice, whose stage pins were a
       table of fixed positions, so widened stages left stage[0] and
       stage[6] open in LVS.
     - serious
     - The stage procs hand their pin positions to the slice, so the
       stage width reaches the whole cell; with 8.0u / 4.0u stages the
       extracted ring reads 691.7 MHz at slow and 1.12 V (scratch run).
       The stages are widened, and the loop's gains set from the measured
       oscillator gain, when the benches of the clock generator move to the
       extracted ring (design note on the drawn ring cell, sections 3
       and 4).
     - signoff/ring.toml in CI (ring_fast_setting met at every corner,
       612.4 MHz at slow); ringosc at slow and 1.12 V run once. Listed in
       signoff/pending (ring_layout).
   * - 56
     - Drawn ring at slow: band 0 at the search's fine 64 reads 586 MHz, so calibration flags range_err at N = 12.
     - serious
     - Node wiring cut in the drawing: 608 MHz.
     - Rows search_trial and calibration.
   * - 57
     - Calibration hangs at ss, -40 C, 1.14 V: the band step's relock takes a band that cannot reach N = 6.
     - serious
     - A stalled relock band yields to the other neighbour, then to the anchor's codes.
     - Two logic testbench cases.
   * - 58
     - At slow a start that clears band bit 6 near 600 MHz leaves window 5's latch on; the ring runs 37 % slow.
     - serious
     - A stopped ring gets its codes a period before ring_en.
     - Row start_band_clear; logic case codes_before_ring_start.
   * - 59
     - A drift past a fine end loads stored codes clamped there; at fast the write of N = 7 relocked in 2.25 us.
     - serious
     - Such codes carry into neighbouring bands; the drift count follows three bands.
     - Row relock_n; logic cases drift_carry_*.
