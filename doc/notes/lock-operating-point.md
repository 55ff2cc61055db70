# lock: no operating point for the whole loop

## 1 Failure

The whole-loop testbench spent several minutes in gmin and source stepping
before the transient began, and the first attempt ended in ngspice's
transient operating point.

## 2 Cause

The loop holds dynamic (TSPC) flops and a stopped ring whose nodes have no
unique DC solution, so no operating point of the whole loop converges.

## 3 Fix

The testbench starts from zero (uic) and ramps both supplies in 10 ns with
reset held, as at power-up. The dynamic nodes take their values from the
first clock edges, as they would on silicon.
