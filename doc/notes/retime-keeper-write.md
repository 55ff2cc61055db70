# Retime: row latches lost writes behind slow line drivers

To order the element edges, the first decoded version gave each row latch an output inverter with a fast rise and a deliberately slow fall (0.3 um NMOS at 0.39 um length) and drove the full line from it. In a run over hazard-prone code changes with a 1.4 GHz ring at the typical corner, fine 64 to 63 left row 3 full: the full line had not fallen far when the latch closed, and the clocked keeper, which takes its input from that same output, restored the old state.

The skewed full and ge drivers now take their input from the latch storage node, outside the keeper loop, and the latch keeps a plain output inverter for its keeper (it also drives the column 15 element). A slow edge can then be as slow as the ordering needs without shortening the write.
