* ----------------------------------------------------------------------
* params_typ.inc  ring model parameters at the typical corner
* ----------------------------------------------------------------------
* Fitted by the model bench at tt, 1.20 V, 25 C over bands 13 to 61 and
* supplies 1.16 to 1.24 V (largest residual 0.10 %). The linear law left
* 0.69 %, mostly from the supply curvature, so the band curvature, the
* band-dependent fine step and the quadratic supply term are fitted too.
* The sign-off runs fit again at each corner and never read this file.

.param ring_t0   = 945.312p
.param ring_tb   = 38.8141p
.param ring_tb2  = 7.0363f
.param ring_tf   = 1.3968p
.param ring_tfb  = -0.1540f
.param ring_kv   = 1.6326
.param ring_kv2  = 2.755
.param ring_vnom = 1.20
.param ring_wp   = 0.2552
.param ring_wd   = 0.9462
