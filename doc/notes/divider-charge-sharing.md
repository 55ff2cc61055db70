# Divider: charge sharing in the TSPC input stage

In the first netlist the clock PMOS of each counter flop's input stage sat at the supply end of the pull-up stack, with the load-mux devices between it and the stage output x. While cki was high, a change of f or load connected x to the precharged nodes inside that stack, and x rose to about 0.6 V in the middle of the evaluation phase. The second stage then discharged its output although it had already evaluated high, and the bit fell back, so at the typical corner the count went from 6 to 0 instead of 5.

The clock device now sits next to x in every input stage (counter, terminal flag and restart edge detect) and next to z in every output stage, so the logic stacks cannot reach the dynamic nodes while they hold. The count sequence was correct on the next run of the divider testbench.
