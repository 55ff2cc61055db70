# Ring: frequency error from the simulator tolerances

With ngspice's default tolerances the ring testbench read 0.5 % below the converged frequency, and the result moved by 0.2 % when only the maximum time step changed. That is larger than one fine step, so the step could not be measured.

The ring benches run trap integration with reltol = 1e-4 and trtol = 1. At band 0 and typ this reads 0.05 % below a run at reltol = 1e-6, and a single fine step agrees with a run at reltol = 1e-5 within 0.02 MHz. A run takes about 1.5 minutes.

The fine bench runs with trtol at its default of 7, and now at reltol 2e-4. The osc bench runs at reltol 1e-4 with trtol 7, which reads f_high 0.18 % low at fast and 1.14 V (design note on CI on a slower machine, section 6.1).
