# lock: logic bridges drove the kit buffers backwards

## 1 Failure

In the first whole-loop run the ring kept oscillating with ring_en held low by
the logic, and ref_clk never toggled. The ring_en net sat at 0.6 V.

## 2 Cause

The kit's standard cells list their output first (`sg13g2_inv_1 Y A VDD VSS`),
and the testbench had connected every bridge inverter and the reference
buffer with input and output exchanged. The bridge outputs then fought the
cell outputs, leaving every logic-driven net near mid-supply.

## 3 Fix

Every kit cell in the testbench now takes its ports in the order of the
cell's own subcircuit line. The logic outputs reach the core through kit
inverters, and the digital-to-analog bridge inverts to make up for them.
