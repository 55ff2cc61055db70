* ----------------------------------------------------------------------
* ring_fine.spice  fine columns of the ring, trial cells
* ----------------------------------------------------------------------
* Element i loads the node while f[i] is low. The 1.2u load is prop_n[3] on node 1.

.subckt ring_fine19 node f[0] f[1] f[2] f[3] f[4] f[5] f[6] f[7] f[8] f[9]
+ f[10] f[11] f[12] f[13] f[14] f[15] f[16] f[17] f[18] vss
XMF0   f[0]   node f[0]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF1   f[1]   node f[1]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF2   f[2]   node f[2]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF3   f[3]   node f[3]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF4   f[4]   node f[4]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF5   f[5]   node f[5]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF6   f[6]   node f[6]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF7   f[7]   node f[7]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF8   f[8]   node f[8]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF9   f[9]   node f[9]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF10  f[10]  node f[10]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF11  f[11]  node f[11]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF12  f[12]  node f[12]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF13  f[13]  node f[13]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF14  f[14]  node f[14]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF15  f[15]  node f[15]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF16  f[16]  node f[16]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF17  f[17]  node f[17]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF18  f[18]  node f[18]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
.ends ring_fine19

.subckt ring_fine18p node f[0] f[1] f[2] f[3] f[4] f[5] f[6] f[7] f[8] f[9]
+ f[10] f[11] f[12] f[13] f[14] f[15] f[16] f[17] load vss
XMF0   f[0]   node f[0]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF1   f[1]   node f[1]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF2   f[2]   node f[2]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF3   f[3]   node f[3]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF4   f[4]   node f[4]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF5   f[5]   node f[5]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF6   f[6]   node f[6]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF7   f[7]   node f[7]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF8   f[8]   node f[8]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF9   f[9]   node f[9]   vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF10  f[10]  node f[10]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF11  f[11]  node f[11]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF12  f[12]  node f[12]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF13  f[13]  node f[13]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF14  f[14]  node f[14]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF15  f[15]  node f[15]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF16  f[16]  node f[16]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMF17  f[17]  node f[17]  vss sg13_lv_nmos w=0.6u l=0.22u ng=1 m=1
XMPR3  load   node load   vss sg13_lv_nmos w=1.2u l=0.22u ng=1 m=1
.ends ring_fine18p
