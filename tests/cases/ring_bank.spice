* ----------------------------------------------------------------------
* ring_bank.spice  one band bank of the ring, trial cell
* ----------------------------------------------------------------------

.subckt ring_bank node bank[0] bank[1] bank[2] bank[3] bank[4] bank[5] bank[6]
XCB0 node bank[0] cap_cmim w=1.37e-6  l=1.37e-6  m=1
XCB1 node bank[1] cap_cmim w=1.96e-6  l=1.96e-6  m=1
XCB2 node bank[2] cap_cmim w=2.79e-6  l=2.79e-6  m=1
XCB3 node bank[3] cap_cmim w=3.97e-6  l=3.97e-6  m=1
XCB4 node bank[4] cap_cmim w=5.635e-6 l=5.635e-6 m=1
XCB5 node bank[5] cap_cmim w=7.995e-6 l=7.995e-6 m=1
XCB6 node bank[6] cap_cmim w=11.325e-6 l=11.325e-6 m=1
.ends ring_bank
