# Retime: held fine lines glitched on a code change

In the first netlist the fine code was latched as seven binary bits and decoded into the 127 lines behind the latches. On the change from fine 63 to 64 the row select of row 4 rose before the column lines fell from their all-ones state, so elements 64 to 66, which must stay unloaded, fell to below 0.1 V for about 200 ps (retime testbench at 500 MHz, typical corner). Any change that moves the partly loaded row or lowers the column count had the same race, and the column decode also has function hazards when several code bits change.

The code is now decoded ahead of the latches, while it is static, and 7 row states and 15 column lines are latched instead of the bits. Each element sees three lines (full, ge and col) that change at most once, and their edges are ordered so that no held element passes through a wrong state: full rises and ge falls first, the col lines follow, then ge rises and full falls. The cost is 15 more latches, partly paid back by dropping the row select gates. In the retime testbench (updates fine 63 to 64, and fine 64 to 0 with band 5 to 6) no line that must hold now moves by more than 66 mV at ff with a 1.4 GHz ring and 50 mV at ss, 1.12 V and 125 °C with a 750 MHz ring.
