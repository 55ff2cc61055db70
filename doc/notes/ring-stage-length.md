# Ring: stage length and off-state loads

The first cut used inverter stages of 2.5/5 um at L = 0.26 um to keep flicker noise low. It ran at 490 MHz at typ on band 0, against about 900 MHz needed there for band 0 to stay above 660 MHz at ss, 125 °C and 1.12 V. A bare ring at that length, loaded only by its tap inverters, reaches 715 MHz at that corner, so no width could meet the target once the banks are attached.

The banks load the node even when every bit is off. A fine element of 0.6 × 0.2 um presents 0.8 fF with its control high against 1.4 fF with it low, so the 18 elements on a node add about 14 fF that never switch. The band switches add their drain junctions through the MIM capacitors, which raised the bare ring's node capacitance by about half.

The stages now use L = 0.15 um with 3.2/6.4 um devices in two fingers, and every band switch of 0.6 um and wider uses an even finger count so that its shared drain faces the capacitor. Band 0 runs at 713 MHz at ss, 125 °C and 1.12 V (ring_tune, schematic).
