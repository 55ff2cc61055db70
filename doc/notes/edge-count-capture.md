# edge_count: capture of the ring-edge count

## 1 Failure

The controller sampled the Johnson count of rising ring edges asynchronously, through two flops on the rising edge of ref_clk. A sample taken while the count changed could read the count before an edge that the divider had already counted in that period, so the controller saw one edge short, took it as a slipped cycle and moved the integral code. In the loop bench's earlier starts about 0.4 cycle behind the lock phase, three transistor runs moved the integral by -72 and then +72 quarter units (design note on the loop bench, section 5). The phase of a wake's first decision moves by about half a ring cycle for each step of N, so some N start a wake with the reference edge on a count change (design review, section 4, finding 30).

The stepped testbench of section 4 shows the race on the first cell. At the typical corner and 150 MHz, the value that ref_clk took was one edge short of the divider's period at one of 20 reference phases, 78 ps after a rising ck edge.

## 2 Design

The counter is unchanged: four kit flops on ck_loop through one buf_2, reset while ring_en is low. Four more kit flops capture the count on the falling edge of the divider's strobe and hold it for a reference period. The ports are listed in Table 1.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | tile supply |
| ck | in | ck_loop, one buf_2 input |
| en | in | ring_en, resets counter and capture while low |
| strobe | in | the divider's load strobe, one inv_2 input |
| q3, q2, q1, q0 | out | captured Johnson count |

The divider's sampler takes restart (ref_clk) on the rising ck edge that follows the reference edge, here called edge k. Its load strobe is high for the one ring cycle after edge k and falls after edge k + 1. The divider's own strobe output is a second inverter on loadb (1 um and 0.5 um), so the wire to edge_count and its load do not slow the counter's load mux. In edge_count an inv_2 turns the strobe's fall into a rising clock for the capture flops. They take the count after edge k + 1, and hold it until the same edge of the next reference period. The controller's flop takes that value on the next rising edge of ref_clk.

The capture clock follows edge k + 1 by about eight gate delays (the divider's clock buffer, TSPC stage, nand and strobe inverter, then the inv_2), and the count changes about three gate delays after an edge (buf_2 and clock to Q). The capture therefore lies near the middle of a stable count, with the count's delay on one side and a ring period less the capture delay on the other. Both margins scale with the gate delays of the corner. The first attempt of section 5 used the strobe as a select on the ck edge and left too little setup at 1.4 GHz.

The captured value is stable from the capture, at most two ring cycles and the capture delay after the reference edge, until the next capture, at least one ring cycle and the capture delay after the next reference edge. At 150 MHz and typ the capture clock came at most 13.77 ns after ref_clk and the captured lines changed 231 to 308 ps after it (diagnostic run with the deck's waveforms), so the controller's flop has about 5.9 ns of setup in a 20 ns period. At 1.4 GHz the next capture comes at least 1.20 ns after ref_clk at typ, 1.40 ns at slow and 1.06 ns at fast (section 4), and the lines change a clock to Q later. That time is the hold budget of the controller's count flops: their clock insertion delay plus hold time must stay below it, below about 1 ns at every corner. The logic's flow is not built yet, so the insertion delay is not known. The testbench's stand-in tree (buf_1 and buf_4 into 30 fF) measured 174 to 183 ps at typ, 244 to 252 ps at slow and 126 to 135 ps at fast.

Capture and counter share the ring clock net of the cell, and the capture clock is derived from the divider's strobe, so the capture is synchronous with the ring and never resolves a race. The only asynchronous decision left is the divider's sampler, and the count follows the same decision as the divider's period, so count and decision always describe the same ring edges.

## 3 Use in the controller and the model

The controller takes the captured lines in one flop, where it had a two-flop synchroniser. The count that reaches count_sync on a reference edge is the count after the second ring edge that followed the reference edge before. In the first controller count_sync held the count at that earlier reference edge, which count_meta had taken there. The difference is a constant two edges, so the excess of every period is that of the first controller, with the same latency of one period behind the decision. The first excess after a start differs by two edges, and it falls in the two settle periods, which ignore the count.

The model's counter (edge_count_bhv in the loop logic) takes the strobe of divider_bhv, high for the cycle after the first edge that sees the restart, and captures the count on the edge at which the strobe falls. The logic testbench's phase model gives the controller the count after the second rising edge that follows each restart, held until the next capture. The logic testbench ends with 0 failures in 50 cases and one listed miss (droop_recovery_n10, 99 periods as before), and the reset test with 0 unknown outputs. The behavioural loop (`make model-loop`, typ parameters, N = 10 from fine 52 in the slow gear) locks after 79 periods with a mean error of 0.0007 %, as it did before the change, so the model's count latency is unchanged too.

## 4 Results

### 4.1 Testbench

edge_count_tb.sp drives ck from a pulse source through kit inverters (inv_1, inv_2, 12 fF), and ref_clk through kit inverters (inv_1, inv_4, 20 fF) into the divider, sa_flop and a stand-in clock tree of the controller with four kit flops. The reference period is 20 ns plus 1/20 of a ring period, so its rising edge steps through a whole ring cycle in 20 periods. Each period's expected count is read from the divider's strobe: E is the number of rising ck edges up to edge k, the last ck edge before the strobe rises. The controller's flop must take the Johnson code of E + 1 on the next reference edge (captured cell), or of E - 1 on the same edge (first cell, whose sample must count the edges before the divider's first one). A strobe that does not fall after edge k + 1 is a fault. The deck runs at 150 MHz, 600 MHz and 1.4 GHz and exits 1 on a misread or a fault. The first cell runs in the same deck through a wrapper with the strobe pin left open.

The results are given in Table 2. Each run is one ngspice process on the schematic netlists, run by hand in its own folder under build/runs/edge_count, with 20 reference phases at each rate. The slow corner is ss, 125 C, 1.14 V with wcs passives, the fast corner ff, -40 C, 1.26 V with bcs passives. The margins are the least over the 20 phases: the capture clock's delay after edge k + 1 less the count's delay after a ck edge, the ring period less that, and the capture clock's delay after ref_clk.

| Cell, corner | Rate | Misreads | Capture after the count settles | Before the count changes | Capture after ref_clk | Wall time |
|---|---|---|---|---|---|---|
| captured, typ | 150 MHz | 0 of 22 | 174 ps | 6.45 ns | 7.46 ns | 956 s for the three rates |
| | 600 MHz | 0 of 22 | 212 ps | 1.45 ns | 2.20 ns | |
| | 1.4 GHz | 0 of 22 | 221 ps | 492 ps | 1.20 ns | |
| captured, slow | 150 MHz | 0 of 22 | 246 ps | 6.35 ns | 7.34 ns | 1171 s |
| | 600 MHz | 0 of 22 | 300 ps | 1.36 ns | 2.32 ns | |
| | 1.4 GHz | 0 of 22 | 303 ps | 409 ps | 1.40 ns | |
| captured, fast | 150 MHz | 0 of 22 | 140 ps | 6.50 ns | 7.32 ns | 955 s |
| | 600 MHz | 0 of 22 | 166 ps | 1.50 ns | 2.07 ns | |
| | 1.4 GHz | 0 of 22 | 167 ps | 546 ps | 1.06 ns | |
| first cell, typ | 150 MHz | 1 of 22 | | | | 78 s, stopped at 600 MHz |
| first cell, slow | 150 MHz | 0 of 22 | | | | 62 s |
| first cell, fast | 150 MHz | 1 of 22 | | | | 68 s |

The first cell misread at typ and 150 MHz when the reference edge came 0.012 cycle (78 ps) after a rising ck edge, and at fast when it came 0.011 cycle after one. The divider had not taken that edge, but the controller's flop, clocked 183 ps (typ) after ref_clk through the stand-in tree, took the count before the edge's change reached it, so the value was one edge short of the divider's period. At slow the 333 ps steps of the phase missed the window. With the first cell's netlist ngspice stopped on a time step too small at the end of a ck source edge, at 600 MHz with reltol 1e-3 (node xdiv.cki) and at 1.4 GHz with 1e-4 (node xdiv.ldn), so the first cell was judged at 150 MHz only, and its runs at slow and fast ran that rate alone. The captured cell's runs did not meet the failure.

The slow run's wall time includes about 4 minutes in which the process was stopped while a short diagnostic run used its core.

The reltol of the deck is the default 1e-3. At typ and 1.4 GHz a three-phase run with 1e-4 gave the same margins within 0.5 ps (220.8 ps and 491.9 ps against 220.7 ps and 492.4 ps).

### 4.2 Whole loop

The loop bench ran once at typ with the captured cell, the divider's strobe and the one-flop controller (`signoff sim` of bench loop at typ, one ngspice process, 1909 s of which 1784 s in the loop decks). Its figures are given in Table 3, beside those of the CI run before the change. They come from the schematic, and agreement_pct from the schematic against the fitted model.

| Figure | Captured cell | Before |
|---|---|---|
| lock_ok | 1 | 1 |
| dither_pp_ps | 7.40 ps | 7.48 ps |
| agreement_pct | 7.56 % | 7.45 % |
| t_transistors_us, t_model_us | 0.0870, 0.0936 us | |
| return run's decisions, transistors and model | EEELLLLLL, EEELLLLLL | EEELLLLLL, EEELLLLLL |

No run printed an edge-count move of the integral: every code sent is explained by the decisions, and each of the ten periods of the limit run's table counted 10 edges. The small changes of dither and agreement come from the loads that the strobe and the capture add to the divider's loadb and to the core. The bench's starts still keep every reference edge 0.1 cycle from a rising ring edge, so the run shows that the loop is unchanged, not that the race is gone, which the cell testbench shows.

## 5 Attempts

The first capture used the strobe as the select of a kit mux in front of each capture flop, clocked by the counter's own clock, so that the count was taken on edge k + 1 itself. A three-phase run at typ and 1.4 GHz measured the strobe's rise 513 to 524 ps after edge k, which left about 190 ps of a 714 ps period for the mux and the flop's setup. At the slow corner the gate delays grow by about 1.6 times and the strobe would meet edge k + 1, where a select in transition can take some bits and not others. Clocking the capture on the strobe's fall puts the count's own delay on the safe side of the margin, and the mux is gone.

The first full run of the stepped deck at typ reported one misread at 150 MHz. The raw waveforms showed a correct capture and a correct value in the controller's flop. The deck had taken a read level of -0.15 uV as a failed measurement, and now takes only its sentinel of -1 as one.

## 6 Open points

- The controller's clock insertion delay is not known until the logic's flow is built, and it must stay below the hold budget of section 2.
- The testbench was run at typ, slow and fast, not at the crossings of the ranges.
