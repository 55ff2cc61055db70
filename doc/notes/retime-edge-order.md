# Retime: full edges lagged the column lines

With all decoder latches opened by the same load strobe, the fast edge of a full line arrived after the col lines had started to move, because the row latch storage node carries the two skewed drivers and switched about 80 ps later than a column latch. In a run over hazard-prone code changes with a 1.4 GHz ring at the typical corner, the change from fine 15 to 16 raised the held elements 9 to 14 by up to 0.58 V in the first decoded netlist. With the drivers moved out of the latch loop, the full line of row 0 still crossed mid-rail 42 ps after column 9 fell and the held lines moved by 0.21 V, which leaves no margin.

The column latches now open on a copy of the strobe delayed by two inverters (about 145 ps at typ), so the fast full and ge edges come before the col lines by construction rather than by sizing. The slow full and ge edges are sized to lag the col lines by about 90 ps.
