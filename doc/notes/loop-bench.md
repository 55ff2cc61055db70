# loop: one bench for the whole loop on transistors

## 1 Design

The loop bench gives the three figures of the whole loop on transistors at a corner: lock_ok, dither_pp_ps and agreement_pct. It fits the ring near the lock code of N = 10, runs three whole-loop decks on transistors (benches/loop.sp, with the register file that the bench writes beside it) and two short runs of the fitted model. The limit and table decks run side by side, both at normal priority, and every other run alone. The runs of one corner are listed in Table 1, in the order in which they run.

| Run | Start | Periods after the start | Gives |
|---|---|---|---|
| ring fit | three bands located at fine 64, then the band of 500 MHz at five fine codes, its neighbours at two, and the proportional and dither loads | | ring law near the lock code |
| return, transistors | gear 2 held, fine code ten units slow of the law's lock code, ring ahead of the lock phase | 2 settle, 9 judged | t_transistors_us, the core's lock code |
| return, model | the same codes and register writes | 2 settle, 13 | the model's phase at its first decision |
| return, model again | the reference high time moved to the transistors' phase | 2 settle, 13 | t_model_us, agreement_pct |
| limit, transistors | slow gear at the core's lock code, first decision at the detector's threshold; 8 decisions, then the writes of a restart four units slow, on which the run stops | 2 settle, 8 | dither_pp_ps |
| table, transistors (beside the limit run) | slow gear four units slow of the core's lock code, with the limit run's reference | 2 settle, 10 | lock_ok |

### 1.1 Return run

Gear 2 at N = 10 kicks the code by 7 fine units and steps the integral by one quarter unit. A ten-unit offset started on the late side of the lock phase is cut to 3 units by the first kick, 0.2 % at typ and fast, so the ring's mean is within 0.3 % from the first window and the return time is not resolved. The run therefore starts with the ring 0.08 to 0.3 cycle ahead of the detector's threshold. The first two or three decisions are early although the ring is slow, the kick slows the ring by a further 7 units, and the return follows the phase back through the threshold. After the first late decision the kick stands and the integral walks one quarter unit a period, so the judged span holds no limit cycle. Both runs are judged by the ring's own mean frequency over windows of two periods, from the ring's rising edges on transistors and from its phase in the model. Windows start every 0.25 ns from the first decision, and each mean is placed at the middle of its window. The return time is the interpolated crossing after the last mean outside 0.3 % of target, and it must be held for two periods before the judged span of nine periods ends.

The model's ring starts differently from the transistors' until retime has loaded the presets, so the model runs twice. Its second run moves the reference's falling edge by the phase difference of the first, and must then meet the transistors' phase at the first decision within 0.02 cycle.

Every integral move that the decisions do not explain is printed as an edge-count move. In gear 2 a cycle that the count sees gained or lost moves the integral by eight quarter units.

### 1.2 Core lock code

The ring decks of the fit hold the ring leaf cell with loads of their own, and the whole core runs faster than they do at the same code, so its lock code lies above the law's. The last two periods of the return run on transistors, whose decisions are all late so that the kick stands, give the core's frequency at a known code sent, and the law's local slope moves that code to 500 MHz. The core's lock code was 1.68 units above the law's at typ, 3.83 at slow and 1.24 at fast. The limit run starts from the whole code nearest it.

### 1.3 Limit run

The limit run starts in the slow gear at the core's lock code with its first decision at the detector's threshold. The dither is the peak-to-peak spread of the ring periods in the last five of its eight periods, which must hold the proportional kick. The table deck runs beside it. It wakes the slow gear four units slow of that code with the limit run's reference, and its first ten periods, the first of which ends on its first decision, make the table of lock_ok: every period must count N rising ring edges, its decision must be late, its integral step must be -0.5 unit, the kick must not be loaded, and band and proportional gain must not change. Until 190df16 the table followed a register write that restarted the slow gear in the limit deck itself, on the rising edge eight periods after the first decision (design note on the loop bench's CPU time, section 7). The two settle periods at four units slow put the table's first decision late of the threshold (at typ 0.523 cycle from the wake and 0.517 after the restart, with the threshold near 0.58), and the phase falls further while the code stays above the lock code, so every decision of the table is late with a margin.

## 2 Start phases

The ring starts on the falling reference edge after the wake, so the reference's high time sets the ring phase at the first decision. Each corner keeps one transistor reference, the phase at the first decision of the gear-0 runs of this bench from ten units slow (0.178 cycle at 9.92 ns for typ, 0.199 at 11.21 ns for slow, 0.172 at 10.50 ns for fast). The return run's high time moves the phase from there by its frequency. The limit run's high time is computed from the return run's own measured phase and the frequency difference between the two codes, from 3 ns after the falling edge to the first decision. Phases are counted from the last rising ring edge, so the reference edge would sample the edge count during a change just above 0. The phases of the runs are listed in Table 2.

| Corner (run) | Return run: high time, target, measured | Limit run: high time, target, measured | Table's first decision |
|---|---|---|---|
| typ (2) | 10.722 ns, 0.78, 0.780 | 11.379 ns, 0.58, 0.577 | 0.519 |
| slow (2) | 10.199 ns, 0.70, 0.703 | 10.696 ns, 0.58, 0.586 | 0.516 |
| slow (3) | 10.199 ns, 0.70, 0.703 | 10.615 ns, 0.62, 0.618 | 0.530 |
| fast (3) | 11.248 ns, 0.80, 0.799 | 9.956 ns, 0.56, 0.563 | 0.503 |

From two periods before the first decision to the end of each run the phase at every reference edge stayed between 0.34 and 0.90 cycle in the return runs and between 0.37 and 0.63 in the limit runs, so no sample fell within 0.1 cycle of a rising ring edge. No run showed an edge-count move.

The detector's threshold is not the same at every corner. The return runs bracket it between 0.50 and 0.61 cycle at typ, 0.52 and 0.63 at slow and 0.47 and 0.56 at fast, and the limit runs placed it near 0.58 at typ and 0.615 at slow. In run 2 at slow the limit run started at 0.586, 0.03 cycle late of the threshold, and took five late decisions before it turned, so its dither window held the first swing of the integral (1.5 units) as well as the kick (13.17 ps). The limit run's target at slow is 0.62 from run 3 on, and 0.56 at fast, which no earlier run had measured.

## 3 Results

The figures are given in Table 3. lock_ok and dither_pp_ps come from the schematic alone, agreement_pct from the schematic against the fitted model.

| Figure | typ (run 2) | slow (run 3) | fast (run 3) |
|---|---|---|---|
| lock_ok | 1 | 1 | 1 |
| dither_pp_ps | 7.48 ps | 10.29 ps (not met) | 6.46 ps |
| kick loaded in the dither window | 59 % | 18 % | 39 % |
| limit run's decisions | LLLELLEE | ELLLLLLE | ELLLLLEE |
| t_transistors_us | 0.0871 | 0.0636 | 0.1083 |
| t_model_us | 0.0935 | 0.0751 | 0.1117 |
| agreement_pct | 7.46 % | 17.95 % | 3.09 % |
| return run's decisions, transistors and model | EEELLLLLL, EEELLLLLL | EELLLLLLL, EELLLLLLL | EEEELLLLL, EEEELLLLL |

In every return run the model sent exactly the codes of the transistors. After the return its mean stays 0.1 to 0.3 % slower than the transistors' (-0.20 against -0.07 % at typ, -0.20 against +0.12 % at slow, -0.19 against -0.11 % at fast), because the model's law is that of the ring deck, whose lock code lies below the core's (section 1.2). At slow that puts the model's return 0.6 period later, and the agreement has 2 % of margin.

At slow the limit run turned early after one early decision and then held six late ones while the ring, a fraction of a unit fast at fine 70, brought the phase back, so the cycle is long and the window holds the kick for 18 % of its time. The spread, 10.29 ps, is that of the cycles bench's limit-cycle run at slow (9.99 ps), and the row stays open for the cause given in the design note on the dither at slow.

At fast the first decision, at 0.563 cycle, was early and five late ones followed before the turn, so the window holds part of that swing (kick loaded 39 %). The figure, 6.46 ps, is above the cycles bench's 4.49 ps and within the row.

## 4 Runs

Each run is one `signoff sim` run of the bench at the corner named, on the schematic netlists, with one ngspice process, beside other runs on the machine. The runs are listed in Table 4. The times are those of ngspice, whose process ran alone on its core, and slow run 3 also gives the CPU time of the whole bench.

| Run | Corner | Result | Ring fit | Return run | Model runs | Limit run | Bench |
|---|---|---|---|---|---|---|---|
| 1 | typ, slow | stopped in the limit run, because the law's lock code put the table 0.35 unit slow of the core's lock code at slow; the limit run now follows the return run and starts from the core's lock code | | | | | |
| 2 | typ | all three met | 137 s | 668 s | 8 s | 1382 s | 2196 s (36.6 min) |
| 2 | slow | dither missed (13.17 ps, first swing in the window) | 99 s | 535 s | 9 s | 1024 s | 1669 s (27.8 min) |
| 3 | slow | dither missed (10.29 ps) | 107 s | 637 s | 16 s | 1430 s | 2191 s, 2125 s of CPU (35.4 min) |
| 3 | fast | all three met | 218 s | 1006 s | 16 s | 2230 s | 3471 s (57.9 min) |

The budget of 25 minutes of one core at a corner is not met. The two decks hold 35.5 periods of the whole loop after the ring starts (12 in the return run, 23.5 in the limit run), and the whole loop costs 44 to 61 s a period at slow, 56 to 59 s at typ and 84 to 95 s at fast. The limit run is two thirds of the time, and the fast corner alone is more than twice the budget. The two benches this one replaces took 146 and 92 minutes over three corners in the last CI run, and it takes about 130 minutes.

## 5 Earlier versions

The first loop bench held gear 0, whose kick of 29 units overshoots the ten-unit offset. Model and transistors then settled into limit cycles of four to seven periods that differed at typ and slow, and a six-period mean carried their dither, so the row was met at fast only (0.56 %). Starts about 0.4 cycle behind the lock phase crossed the phases at which the reference edge samples the edge count just after a rising ring edge, and three transistor runs read one edge short and moved the integral by -72 and then +72 quarter units. The cycles bench ran the ten-period table and the limit cycle as two further whole-loop runs beside a probe of the core for its lock code, and its limit-cycle run read 7.71 ps at typ, 9.99 ps at slow and 4.49 ps at fast.
