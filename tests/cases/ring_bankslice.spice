* ----------------------------------------------------------------------
* ring_bankslice.spice  one band bank with its switches, trial cell
* ----------------------------------------------------------------------

.subckt ring_bankslice node g[0] g[1] g[2] g[3] g[4] g[5] g[6] vss

* Plates, 2^b units of MIM
XCB0 node bank[0] cap_cmim w=1.37e-6  l=1.37e-6  m=1
XCB1 node bank[1] cap_cmim w=1.96e-6  l=1.96e-6  m=1
XCB2 node bank[2] cap_cmim w=2.79e-6  l=2.79e-6  m=1
XCB3 node bank[3] cap_cmim w=3.97e-6  l=3.97e-6  m=1
XCB4 node bank[4] cap_cmim w=5.635e-6 l=5.635e-6 m=1
XCB5 node bank[5] cap_cmim w=7.995e-6 l=7.995e-6 m=1
XCB6 node bank[6] cap_cmim w=11.325e-6 l=11.325e-6 m=1

* Switches, width doubling with the bit for equal RC; even ng shares the drain
XMB0 bank[0] g[0] vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMB1 bank[1] g[1] vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMB2 bank[2] g[2] vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=2 m=1
XMB3 bank[3] g[3] vss vss sg13_lv_nmos w=1.2u  l=0.13u ng=2 m=1
XMB4 bank[4] g[4] vss vss sg13_lv_nmos w=2.4u  l=0.13u ng=2 m=1
XMB5 bank[5] g[5] vss vss sg13_lv_nmos w=4.8u  l=0.13u ng=4 m=1
XMB6 bank[6] g[6] vss vss sg13_lv_nmos w=9.6u  l=0.13u ng=8 m=1
.ends ring_bankslice
