# Ring: off band bits swing below ground

## 1 Failure

An off band bit leaves the bottom plate of its cap_cmim floating between the
capacitor and the off NMOS switch. Every ring cycle couples the node's swing
onto that plate, and the osc bench saw the plate of stage 0 reach -0.37 to
-0.68 V at every corner. The off switch, with its gate at 0 V, then conducts
and its drain junction forward-biases for part of each cycle, so the off
capacitance depends on corner and temperature.

## 2 Effect

In the osc bench the period step at the binary carries (15 to 16, 31 to 32,
63 to 64 and 95 to 96) is 1.09 to 1.23 times the mean step of the codes
around it, and 1.03 to 1.07 at 47 to 48 and 79 to 80. The fast corner is no
worse than the others (1.12 to 1.16 at the carries). The least overlap of
adjacent bands is still 3.4 % at every corner and supply run, against the 1 %
the specification asks, so the plates are not biased.

## 3 Open point

The controller's band hop assumes a fixed band step of 20 fine units. Across
a carry that is up to about 4 units off, so a hop there can move the
frequency up. It is listed in signoff/pending until a hop is measured.
