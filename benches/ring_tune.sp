* ring_tune  ring frequency against band and fine codes
* ----------------------------------------------------------------------
* ring_tune.sp  frequency and supply power at static codes
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------
* Codes: band binary, fine thermometer count, prop_n and dith_n as levels
* (1 = unloaded). fest is a frequency estimate in MHz that only sets the
* time step and the run length.
.param vdd=1.2 band=64 fine=64 prop=15 dith=1
.param fest={1040/(1+0.04*band)}
.param tstop={2n+46/(fest*1e6)}
.param tmax={1/(75*fest*1e6)}

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 25
.include sg13g2_stdcell.spice
.include ring.spice
.include ring_wire.spice

* ----------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------
* The stand-in loads and the enable driver have their own supply, so the
* current in vdd is the ring's alone.
vdd      vdd      0  {vdd}
vload    vdd_load 0  {vdd}
ven      en_n     0  pulse({vdd} 0 1n 80p 80p 1 2)
xen      en       en_n vdd_load 0 sg13g2_inv_1

* ----------------------------------------------------------------------
* Static control levels
* ----------------------------------------------------------------------
vband6   band[6]  0  {vdd*(floor(band/64)-2*floor(band/128))}
vband5   band[5]  0  {vdd*(floor(band/32)-2*floor(band/64))}
vband4   band[4]  0  {vdd*(floor(band/16)-2*floor(band/32))}
vband3   band[3]  0  {vdd*(floor(band/8)-2*floor(band/16))}
vband2   band[2]  0  {vdd*(floor(band/4)-2*floor(band/8))}
vband1   band[1]  0  {vdd*(floor(band/2)-2*floor(band/4))}
vband0   band[0]  0  {vdd*(floor(band/1)-2*floor(band/2))}
vprop3   prop_n[3] 0 {vdd*(floor(prop/8)-2*floor(prop/16))}
vprop2   prop_n[2] 0 {vdd*(floor(prop/4)-2*floor(prop/8))}
vprop1   prop_n[1] 0 {vdd*(floor(prop/2)-2*floor(prop/4))}
vprop0   prop_n[0] 0 {vdd*(floor(prop/1)-2*floor(prop/2))}
vdith    dith_n   0  {vdd*dith}
vfine0    fine_n[0]    0  {fine > 0 ? 0 : vdd}
vfine1    fine_n[1]    0  {fine > 1 ? 0 : vdd}
vfine2    fine_n[2]    0  {fine > 2 ? 0 : vdd}
vfine3    fine_n[3]    0  {fine > 3 ? 0 : vdd}
vfine4    fine_n[4]    0  {fine > 4 ? 0 : vdd}
vfine5    fine_n[5]    0  {fine > 5 ? 0 : vdd}
vfine6    fine_n[6]    0  {fine > 6 ? 0 : vdd}
vfine7    fine_n[7]    0  {fine > 7 ? 0 : vdd}
vfine8    fine_n[8]    0  {fine > 8 ? 0 : vdd}
vfine9    fine_n[9]    0  {fine > 9 ? 0 : vdd}
vfine10   fine_n[10]   0  {fine > 10 ? 0 : vdd}
vfine11   fine_n[11]   0  {fine > 11 ? 0 : vdd}
vfine12   fine_n[12]   0  {fine > 12 ? 0 : vdd}
vfine13   fine_n[13]   0  {fine > 13 ? 0 : vdd}
vfine14   fine_n[14]   0  {fine > 14 ? 0 : vdd}
vfine15   fine_n[15]   0  {fine > 15 ? 0 : vdd}
vfine16   fine_n[16]   0  {fine > 16 ? 0 : vdd}
vfine17   fine_n[17]   0  {fine > 17 ? 0 : vdd}
vfine18   fine_n[18]   0  {fine > 18 ? 0 : vdd}
vfine19   fine_n[19]   0  {fine > 19 ? 0 : vdd}
vfine20   fine_n[20]   0  {fine > 20 ? 0 : vdd}
vfine21   fine_n[21]   0  {fine > 21 ? 0 : vdd}
vfine22   fine_n[22]   0  {fine > 22 ? 0 : vdd}
vfine23   fine_n[23]   0  {fine > 23 ? 0 : vdd}
vfine24   fine_n[24]   0  {fine > 24 ? 0 : vdd}
vfine25   fine_n[25]   0  {fine > 25 ? 0 : vdd}
vfine26   fine_n[26]   0  {fine > 26 ? 0 : vdd}
vfine27   fine_n[27]   0  {fine > 27 ? 0 : vdd}
vfine28   fine_n[28]   0  {fine > 28 ? 0 : vdd}
vfine29   fine_n[29]   0  {fine > 29 ? 0 : vdd}
vfine30   fine_n[30]   0  {fine > 30 ? 0 : vdd}
vfine31   fine_n[31]   0  {fine > 31 ? 0 : vdd}
vfine32   fine_n[32]   0  {fine > 32 ? 0 : vdd}
vfine33   fine_n[33]   0  {fine > 33 ? 0 : vdd}
vfine34   fine_n[34]   0  {fine > 34 ? 0 : vdd}
vfine35   fine_n[35]   0  {fine > 35 ? 0 : vdd}
vfine36   fine_n[36]   0  {fine > 36 ? 0 : vdd}
vfine37   fine_n[37]   0  {fine > 37 ? 0 : vdd}
vfine38   fine_n[38]   0  {fine > 38 ? 0 : vdd}
vfine39   fine_n[39]   0  {fine > 39 ? 0 : vdd}
vfine40   fine_n[40]   0  {fine > 40 ? 0 : vdd}
vfine41   fine_n[41]   0  {fine > 41 ? 0 : vdd}
vfine42   fine_n[42]   0  {fine > 42 ? 0 : vdd}
vfine43   fine_n[43]   0  {fine > 43 ? 0 : vdd}
vfine44   fine_n[44]   0  {fine > 44 ? 0 : vdd}
vfine45   fine_n[45]   0  {fine > 45 ? 0 : vdd}
vfine46   fine_n[46]   0  {fine > 46 ? 0 : vdd}
vfine47   fine_n[47]   0  {fine > 47 ? 0 : vdd}
vfine48   fine_n[48]   0  {fine > 48 ? 0 : vdd}
vfine49   fine_n[49]   0  {fine > 49 ? 0 : vdd}
vfine50   fine_n[50]   0  {fine > 50 ? 0 : vdd}
vfine51   fine_n[51]   0  {fine > 51 ? 0 : vdd}
vfine52   fine_n[52]   0  {fine > 52 ? 0 : vdd}
vfine53   fine_n[53]   0  {fine > 53 ? 0 : vdd}
vfine54   fine_n[54]   0  {fine > 54 ? 0 : vdd}
vfine55   fine_n[55]   0  {fine > 55 ? 0 : vdd}
vfine56   fine_n[56]   0  {fine > 56 ? 0 : vdd}
vfine57   fine_n[57]   0  {fine > 57 ? 0 : vdd}
vfine58   fine_n[58]   0  {fine > 58 ? 0 : vdd}
vfine59   fine_n[59]   0  {fine > 59 ? 0 : vdd}
vfine60   fine_n[60]   0  {fine > 60 ? 0 : vdd}
vfine61   fine_n[61]   0  {fine > 61 ? 0 : vdd}
vfine62   fine_n[62]   0  {fine > 62 ? 0 : vdd}
vfine63   fine_n[63]   0  {fine > 63 ? 0 : vdd}
vfine64   fine_n[64]   0  {fine > 64 ? 0 : vdd}
vfine65   fine_n[65]   0  {fine > 65 ? 0 : vdd}
vfine66   fine_n[66]   0  {fine > 66 ? 0 : vdd}
vfine67   fine_n[67]   0  {fine > 67 ? 0 : vdd}
vfine68   fine_n[68]   0  {fine > 68 ? 0 : vdd}
vfine69   fine_n[69]   0  {fine > 69 ? 0 : vdd}
vfine70   fine_n[70]   0  {fine > 70 ? 0 : vdd}
vfine71   fine_n[71]   0  {fine > 71 ? 0 : vdd}
vfine72   fine_n[72]   0  {fine > 72 ? 0 : vdd}
vfine73   fine_n[73]   0  {fine > 73 ? 0 : vdd}
vfine74   fine_n[74]   0  {fine > 74 ? 0 : vdd}
vfine75   fine_n[75]   0  {fine > 75 ? 0 : vdd}
vfine76   fine_n[76]   0  {fine > 76 ? 0 : vdd}
vfine77   fine_n[77]   0  {fine > 77 ? 0 : vdd}
vfine78   fine_n[78]   0  {fine > 78 ? 0 : vdd}
vfine79   fine_n[79]   0  {fine > 79 ? 0 : vdd}
vfine80   fine_n[80]   0  {fine > 80 ? 0 : vdd}
vfine81   fine_n[81]   0  {fine > 81 ? 0 : vdd}
vfine82   fine_n[82]   0  {fine > 82 ? 0 : vdd}
vfine83   fine_n[83]   0  {fine > 83 ? 0 : vdd}
vfine84   fine_n[84]   0  {fine > 84 ? 0 : vdd}
vfine85   fine_n[85]   0  {fine > 85 ? 0 : vdd}
vfine86   fine_n[86]   0  {fine > 86 ? 0 : vdd}
vfine87   fine_n[87]   0  {fine > 87 ? 0 : vdd}
vfine88   fine_n[88]   0  {fine > 88 ? 0 : vdd}
vfine89   fine_n[89]   0  {fine > 89 ? 0 : vdd}
vfine90   fine_n[90]   0  {fine > 90 ? 0 : vdd}
vfine91   fine_n[91]   0  {fine > 91 ? 0 : vdd}
vfine92   fine_n[92]   0  {fine > 92 ? 0 : vdd}
vfine93   fine_n[93]   0  {fine > 93 ? 0 : vdd}
vfine94   fine_n[94]   0  {fine > 94 ? 0 : vdd}
vfine95   fine_n[95]   0  {fine > 95 ? 0 : vdd}
vfine96   fine_n[96]   0  {fine > 96 ? 0 : vdd}
vfine97   fine_n[97]   0  {fine > 97 ? 0 : vdd}
vfine98   fine_n[98]   0  {fine > 98 ? 0 : vdd}
vfine99   fine_n[99]   0  {fine > 99 ? 0 : vdd}
vfine100  fine_n[100]  0  {fine > 100 ? 0 : vdd}
vfine101  fine_n[101]  0  {fine > 101 ? 0 : vdd}
vfine102  fine_n[102]  0  {fine > 102 ? 0 : vdd}
vfine103  fine_n[103]  0  {fine > 103 ? 0 : vdd}
vfine104  fine_n[104]  0  {fine > 104 ? 0 : vdd}
vfine105  fine_n[105]  0  {fine > 105 ? 0 : vdd}
vfine106  fine_n[106]  0  {fine > 106 ? 0 : vdd}
vfine107  fine_n[107]  0  {fine > 107 ? 0 : vdd}
vfine108  fine_n[108]  0  {fine > 108 ? 0 : vdd}
vfine109  fine_n[109]  0  {fine > 109 ? 0 : vdd}
vfine110  fine_n[110]  0  {fine > 110 ? 0 : vdd}
vfine111  fine_n[111]  0  {fine > 111 ? 0 : vdd}
vfine112  fine_n[112]  0  {fine > 112 ? 0 : vdd}
vfine113  fine_n[113]  0  {fine > 113 ? 0 : vdd}
vfine114  fine_n[114]  0  {fine > 114 ? 0 : vdd}
vfine115  fine_n[115]  0  {fine > 115 ? 0 : vdd}
vfine116  fine_n[116]  0  {fine > 116 ? 0 : vdd}
vfine117  fine_n[117]  0  {fine > 117 ? 0 : vdd}
vfine118  fine_n[118]  0  {fine > 118 ? 0 : vdd}
vfine119  fine_n[119]  0  {fine > 119 ? 0 : vdd}
vfine120  fine_n[120]  0  {fine > 120 ? 0 : vdd}
vfine121  fine_n[121]  0  {fine > 121 ? 0 : vdd}
vfine122  fine_n[122]  0  {fine > 122 ? 0 : vdd}
vfine123  fine_n[123]  0  {fine > 123 ? 0 : vdd}
vfine124  fine_n[124]  0  {fine > 124 ? 0 : vdd}
vfine125  fine_n[125]  0  {fine > 125 ? 0 : vdd}
vfine126  fine_n[126]  0  {fine > 126 ? 0 : vdd}

* ----------------------------------------------------------------------
* Ring and its loads
* ----------------------------------------------------------------------
xring vdd 0 en
+ band[6] band[5] band[4] band[3] band[2] band[1] band[0]
+ fine_n[126] fine_n[125] fine_n[124] fine_n[123] fine_n[122] fine_n[121] fine_n[120] fine_n[119] fine_n[118] fine_n[117]
+ fine_n[116] fine_n[115] fine_n[114] fine_n[113] fine_n[112] fine_n[111] fine_n[110] fine_n[109] fine_n[108] fine_n[107]
+ fine_n[106] fine_n[105] fine_n[104] fine_n[103] fine_n[102] fine_n[101] fine_n[100] fine_n[99] fine_n[98] fine_n[97]
+ fine_n[96] fine_n[95] fine_n[94] fine_n[93] fine_n[92] fine_n[91] fine_n[90] fine_n[89] fine_n[88] fine_n[87]
+ fine_n[86] fine_n[85] fine_n[84] fine_n[83] fine_n[82] fine_n[81] fine_n[80] fine_n[79] fine_n[78] fine_n[77]
+ fine_n[76] fine_n[75] fine_n[74] fine_n[73] fine_n[72] fine_n[71] fine_n[70] fine_n[69] fine_n[68] fine_n[67]
+ fine_n[66] fine_n[65] fine_n[64] fine_n[63] fine_n[62] fine_n[61] fine_n[60] fine_n[59] fine_n[58] fine_n[57]
+ fine_n[56] fine_n[55] fine_n[54] fine_n[53] fine_n[52] fine_n[51] fine_n[50] fine_n[49] fine_n[48] fine_n[47]
+ fine_n[46] fine_n[45] fine_n[44] fine_n[43] fine_n[42] fine_n[41] fine_n[40] fine_n[39] fine_n[38] fine_n[37]
+ fine_n[36] fine_n[35] fine_n[34] fine_n[33] fine_n[32] fine_n[31] fine_n[30] fine_n[29] fine_n[28] fine_n[27]
+ fine_n[26] fine_n[25] fine_n[24] fine_n[23] fine_n[22] fine_n[21] fine_n[20] fine_n[19] fine_n[18] fine_n[17]
+ fine_n[16] fine_n[15] fine_n[14] fine_n[13] fine_n[12] fine_n[11] fine_n[10] fine_n[9] fine_n[8] fine_n[7]
+ fine_n[6] fine_n[5] fine_n[4] fine_n[3] fine_n[2] fine_n[1] fine_n[0]
+ prop_n[3] prop_n[2] prop_n[1] prop_n[0] dith_n ck_loop ck_out ring_wire

* ck_loop: divider and retime clocks, about six flop clock inputs
xloop0 loop0 ck_loop vdd_load 0 sg13g2_inv_1
xloop1 loop1 ck_loop vdd_load 0 sg13g2_inv_1
xloop2 loop2 ck_loop vdd_load 0 sg13g2_inv_1
xloop3 loop3 ck_loop vdd_load 0 sg13g2_inv_1
xloop4 loop4 ck_loop vdd_load 0 sg13g2_inv_1
xloop5 loop5 ck_loop vdd_load 0 sg13g2_inv_1

* ck_out: clock gate, about three flop clock inputs
xout0  out0  ck_out  vdd_load 0 sg13g2_inv_1
xout1  out1  ck_out  vdd_load 0 sg13g2_inv_1
xout2  out2  ck_out  vdd_load 0 sg13g2_inv_1

* ----------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------
* The fine step is near 0.1 %, so the truncation error is held with
* reltol 1e-4 and trtol 1. The default settings read 0.5 % low.
.options method=trap reltol=1e-4 trtol=1
.tran {tmax} {tstop}

.control
set num_threads=1
run
let vhalf = mean(v(vdd))/2
meas tran t21 when v(ck_loop)=$&vhalf rise=21
meas tran t41 when v(ck_loop)=$&vhalf rise=41
if ( t21 > 0 & t41 > t21 )
  meas tran ivdd avg i(vdd) from=$&t21 to=$&t41
  let f_mhz = 20/(t41-t21)/1e6
  let ring_mw = -ivdd*mean(v(vdd))*1e3
  echo "f_mhz = $&f_mhz"
  echo "ring_mw = $&ring_mw"
else
  echo "error: fewer than 41 rising edges on ck_loop"
  quit 1
end
quit 0
.endc
.end
