# Divider: late clearing of tc at the slow corner

At ss, 125 °C and 1.12 V with a 750 MHz ring, tc cleared one ring period late, on the falling edge after the second counted edge of the new reference period instead of the first. The clear must pass from the rising ck edge through the restart sampler, the edge detect and the tc gating into the tc master latch within half a ring period (667 ps). In the first netlist the sampler's slave gate passed a rising edge through its NMOS side and fought its own keeper until the third clock inverter switched, and load was then inverted twice more before it reached the tc flop, so the path took more than 667 ps.

The sampler now hands the slave a falling edge for a rising restart, its keeper is switched off by cka ahead of the slave gate, and tcd is formed in one AOI gate from the sampler outputs and the terminal flag. Every 750 MHz case of the divider testbench (mode 1, ss at 1.12 V and 125 °C) now passes.
