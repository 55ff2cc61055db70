* ----------------------------------------------------------------------
* ring_window.spice  one band latch window of the ring, trial cell
* ----------------------------------------------------------------------

* Window 6 of build/xschem/ring.spice with its seven latches and drivers.
* Window nets lose their [6], latch nets take the bit as a suffix.
.subckt ring_window tap wclose en_n band_n[0] band_n[1] band_n[2] band_n[3] band_n[4] band_n[5] band_n[6] bgate[0] bgate[1] bgate[2] bgate[3] bgate[4] bgate[5] bgate[6] vdd vss

* AOI of tap, wclose and en_n, then the window inverter
XMWPC    win_p      en_n      vdd       vdd  sg13_lv_pmos w=5.0u  l=0.13u ng=1 m=1
XMWPA    win_n      tap       win_p     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1
XMWPB    win_n      wclose    win_p     vdd  sg13_lv_pmos w=4.0u  l=0.13u ng=1 m=1
XMWNA    win_n      tap       win_mid   vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1
XMWNB    win_mid    wclose    vss       vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1
XMWNC    win_n      en_n      vss       vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMWIP    win        win_n     vdd       vdd  sg13_lv_pmos w=1.1u  l=0.13u ng=1 m=1
XMWIN    win        win_n     vss       vss  sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1

* Latches: pass gate, then a keeper clocked off while the window is open
XMSN0    band_n[0]  win       sgate0    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XMSP0    band_n[0]  win_n     sgate0    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XMKP0    keep_p0    bgate[0]  vdd       vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMKPC0   sgate0     win       keep_p0   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMKNC0   sgate0     win_n     keep_n0   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKN0    keep_n0    bgate[0]  vss       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMSN1    band_n[1]  win       sgate1    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XMSP1    band_n[1]  win_n     sgate1    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XMKP1    keep_p1    bgate[1]  vdd       vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMKPC1   sgate1     win       keep_p1   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMKNC1   sgate1     win_n     keep_n1   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKN1    keep_n1    bgate[1]  vss       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMSN2    band_n[2]  win       sgate2    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XMSP2    band_n[2]  win_n     sgate2    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XMKP2    keep_p2    bgate[2]  vdd       vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMKPC2   sgate2     win       keep_p2   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMKNC2   sgate2     win_n     keep_n2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKN2    keep_n2    bgate[2]  vss       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMSN3    band_n[3]  win       sgate3    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XMSP3    band_n[3]  win_n     sgate3    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XMKP3    keep_p3    bgate[3]  vdd       vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMKPC3   sgate3     win       keep_p3   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMKNC3   sgate3     win_n     keep_n3   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKN3    keep_n3    bgate[3]  vss       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMSN4    band_n[4]  win       sgate4    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XMSP4    band_n[4]  win_n     sgate4    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XMKP4    keep_p4    bgate[4]  vdd       vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMKPC4   sgate4     win       keep_p4   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMKNC4   sgate4     win_n     keep_n4   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKN4    keep_n4    bgate[4]  vss       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMSN5    band_n[5]  win       sgate5    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XMSP5    band_n[5]  win_n     sgate5    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XMKP5    keep_p5    bgate[5]  vdd       vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMKPC5   sgate5     win       keep_p5   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMKNC5   sgate5     win_n     keep_n5   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKN5    keep_n5    bgate[5]  vss       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMSN6    band_n[6]  win       sgate6    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XMSP6    band_n[6]  win_n     sgate6    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1
XMKP6    keep_p6    bgate[6]  vdd       vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1
XMKPC6   sgate6     win       keep_p6   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1
XMKNC6   sgate6     win_n     keep_n6   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMKN6    keep_n6    bgate[6]  vss       vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1

* Gate drivers onto the switch gates
XMDP0    bgate[0]   sgate0    vdd       vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 m=1
XMDN0    bgate[0]   sgate0    vss       vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 m=1
XMDP1    bgate[1]   sgate1    vdd       vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 m=1
XMDN1    bgate[1]   sgate1    vss       vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 m=1
XMDP2    bgate[2]   sgate2    vdd       vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 m=1
XMDN2    bgate[2]   sgate2    vss       vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 m=1
XMDP3    bgate[3]   sgate3    vdd       vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1
XMDN3    bgate[3]   sgate3    vss       vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1
XMDP4    bgate[4]   sgate4    vdd       vdd  sg13_lv_pmos w=2.6u  l=0.13u ng=1 m=1
XMDN4    bgate[4]   sgate4    vss       vss  sg13_lv_nmos w=1.3u  l=0.13u ng=1 m=1
XMDP5    bgate[5]   sgate5    vdd       vdd  sg13_lv_pmos w=3.6u  l=0.13u ng=2 m=1
XMDN5    bgate[5]   sgate5    vss       vss  sg13_lv_nmos w=1.8u  l=0.13u ng=2 m=1
XMDP6    bgate[6]   sgate6    vdd       vdd  sg13_lv_pmos w=6.0u  l=0.13u ng=2 m=1
XMDN6    bgate[6]   sgate6    vss       vss  sg13_lv_nmos w=3.0u  l=0.13u ng=2 m=1
.ends ring_window
