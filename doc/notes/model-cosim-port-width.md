# model: loop deck stalled in d_cosim

The first co-simulated loop logic had one 36-bit output vector. With it, ngspice stalled in the first time steps of the transient and did not reach 0.2 ns in five minutes. The Icarus interface of d_cosim keeps a single 32-bit value for each port, so a port wider than 32 bits is not passed correctly.

The outputs of the loop logic are now split into a 20-bit vector for the ring and a 16-bit vector of monitors. Every port of a module co-simulated through d_cosim must be 32 bits or less.
