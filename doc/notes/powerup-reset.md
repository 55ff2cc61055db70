# Power-up: clock_gate and retime reset by ring_en

## 1 Failure

clock_gate's two enable flops and its latch, and retime's update synchroniser, had no reset. Their nodes are dynamic, so after a supply ramp they hold whatever the ramp left. The power-up bench (section 4.1) starts the analog core from a supply ramp at fast, with gate_en held low and ring_en rising as ctrl gives it after reset. On the cells before this change (run build/powerup/old_cells, schematic) both enable flop outputs sat near mid-rail (en_s1n 0.67 V, en_s2 0.64 V) and the latch output en_lat was high while ring_en was low. The first rising ring edge after ring_en rose passed through the gate, and clk_tile rose to 1.29 V at 23.2 ns. One clk_tile edge was counted with gate_en low. retime's load strobe stayed low during the reset, so its code latches held their power-up codes until the first update reached them two ring cycles after the start.

## 2 Design

While ring_en is low the ring rests with ck_loop and ck_out low (ring schematic, taps). A TSPC flop output then floats, because its y node is precharged and its clock device is off, so one small device per output sets it without a fight. The new ports are listed in Table 1.

| Cell | Port | Direction | Description |
|---|---|---|---|
| clock_gate | ring_en | in | from ctrl, low sets the enable path to a shut gate |
| retime | ring_en | in | from ctrl, low opens the code latches to ctrl's codes |

The reset devices are listed in Table 2. Every one is at or near minimum width, because it only has to beat leakage over a reset of many nanoseconds and its junction loads a flop output in normal operation.

| Cell | Device | Sets | Reason |
|---|---|---|---|
| clock_gate | MPs1_rst, 0.15u PMOS, gate ring_en | en_s1n high | first flop holds en = 0 |
| clock_gate | MNs2_rst, 0.15u NMOS, gate rst | en_s2 low | second flop holds en = 0 |
| clock_gate | MPrst / MNrst, 0.3u / 0.15u | rst = not ring_en | drives one gate |
| retime | MPs1_rst, MPs2_rst, MPs3_rst, 0.15u PMOS, gate ring_en | upd_s1n, upd_s2, upd_s3n high | change high during reset |

The latch of clock_gate needs no device of its own. It is transparent while ck is low, so it takes en_s2n (high) and en_lat falls. The first ring edge after ring_en rises is a rising one and finds the gate shut.

In retime, upd_s2 = 1 and upd_s3 = 0 make change high, and with the ring resting low the load strobe is high, so the code latches and the decoder follow ctrl's codes for as long as ring_en is low. The first rising edge closes them. The synchroniser then shifts to upd_s2 = 0 and upd_s3 = 1, which loads again in the first low phase, and to upd_s2 = upd one cycle later. ctrl changes its codes and toggles upd on the same edge that raises ring_en, so the first closing may catch a code in change, but from the second ring cycle on the ring runs on the codes ctrl gave with ring_en. The register never starts on its power-up codes. ctrl's reset codes (band 0, fine 0) are the fastest setting, which the ring can run for at most one cycle after a start, with the gate shut.

The ring_en wire gets 15 fF in the analog core (a line across the core at 0.2 fF/um), and 2 fF and 3 fF inside clock_gate and retime. The Verilog model's retime starts from zero codes, which equal ctrl's reset codes, and is not changed.

## 3 Use

`make powerup` runs benches/powerup.sp once, outside CI, in build/powerup/$(POWERUP_RUN) (default cells). The deck holds the analog core with clk_tile into 200 fF (cap_cmim), the kit buffers that stand in for ctrl's outputs, and the reference through an rppd resistor and a kit buffer. Both supplies ramp from 0 to full in 10 ns with every source at 0 V and no initial condition (uic), at the fast corner (ff, -40 C, 1.26 V, bcs passives). ring_en, upd and the first band search trial (band 64, fine 64, N = 6) rise together at 22 ns, and gate_en stays low. The deck counts rising crossings of clk_tile through mid-rail and through 10 % of the final supply, and the rising ck_out edges. It fails if clk_tile crosses either level, or if the ring runs fewer than 10 cycles (a run in which the ring does not start proves nothing). The target fails unless the deck prints fails = 0.

## 4 Results

### 4.1 Power-up bench

The power-up runs are given in Table 3. Both are schematic runs of 62 ns at fast, on one core.

| Run | Cells | clk_tile edges, mid-rail / 10 % | clk_tile peak | Ring edges after ring_en | Wall time |
|---|---|---|---|---|---|
| build/powerup/old_cells | before the change | 1 / 1 | 1.287 V at 23.2 ns | 18 | 208 s |
| build/powerup/new_cells | reset by ring_en | 0 / 0 | 0.053 V | 17 | 201 s |
| build/powerup/old_cells_final | before the change, final deck | 1 / 1 | 1.287 V at 23.2 ns | 18 | 173 s |

The first old-cell run used the deck with a floor of 20 ring edges, which its 18 edges missed (fails = 3). The floor was then set to 10, and the final deck on the old cells (run old_cells_final, the netlists of run old_cells) counted the same edge and failed its two edge checks (fails = 2), while the new cells pass (fails = 0). In the new-cell run en_s1n, en_s2 and en_lat sat at 1.26 V, 0 V and 0 V during the reset, retime's load strobe was high, and band bit 6 followed ctrl to 1 within 0.5 ns of ring_en.

### 4.2 Block testbenches

clock_gate_tb.sp and retime_tb.sp drive ring_en through a kit buffer, low at the start and rising before the first ck edge. retime_tb.sp now ramps its supply in 0.5 ns and starts every run from zero (uic). The results are given in Table 4 (`python3 -m jiastride.crossings --blocks retime,clock_gate --crossings typ,slow,fast --jobs 1 --table cells_corners`, runs in build/crossings/BLOCK/CORNER).

| Bench | Corner | Result | Figures | Run | Wall time |
|---|---|---|---|---|---|
| clock_gate_tb | typ | 8 of 8 passed | shortest gck pulse 48.77 / 47.17 % at 600 MHz / 1.4 GHz | clock_gate/typ | 43 s |
| clock_gate_tb | slow | 8 of 8 passed | 48.20 / 45.85 % | clock_gate/slow | 43 s |
| clock_gate_tb | fast | 8 of 8 passed | 49.14 / 48.01 % | clock_gate/fast | 41 s |
| retime_tb | typ | 0 failures at 500 and 150 MHz, 1 at 1.4 GHz | last line of U2 730 ps after its edge at 500 MHz, 874 ps at 1.4 GHz | retime/typ | 763 s |
| retime_tb | slow | 0 failures at 500 and 150 MHz, 67 at 1.4 GHz, 0 at the ring's top rate of 738.8 MHz | last line of U2 1032 ps at 500 MHz, 1031 ps at 738.8 MHz | retime/slow_bcs | 862 s |
| retime_tb | fast | 0 failures at 500 MHz, 150 MHz and 1.4 GHz | last line of U2 518 ps at 500 MHz and at 1.4 GHz | retime/fast_wcs | 658 s |

The retime testbench and the retime cell hold no kit resistor or capacitor, so the passives library does not change them, and the runs at the crossings slow_bcs (ss, 125 C, 1.14 V) and fast_wcs (ff, -40 C, 1.26 V) are the runs at slow and fast. The runs at slow and fast started first in build/crossings/retime/slow and fast were stopped, because the testbench then read mid-rail from the supply's first point, which is 0 V once it ramps (a testbench fault, fixed before these runs).

Every figure above is from the schematic. The typical figures agree with the testbenches before the change: 48.8 / 47.2 % for clock_gate, and a last line 730 ps after its edge at 500 MHz and 873 ps at 1.4 GHz for retime. The 1.4 GHz failures at typ and slow are the ones already listed (the last decoder line of the fine 64 to 0 change settles after the next edge at typ, and the load strobe is too short at 1.4 GHz on the slow process, see the design note on the crossings), and they are not changed by the reset.
