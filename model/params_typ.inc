* ----------------------------------------------------------------------
* params_typ.inc  ring model parameters at the typical corner
* ----------------------------------------------------------------------
* Fitted to the ring tuning table at tt, 1.20 V, 25 C over bands 16 to
* 64, the bands that serve 300 to 600 MHz (largest residual 0.11 %).
* Over every band the linear law is off by up to 0.94 %, so the fit is
* kept to the useful bands. The supply slope is not fitted yet.

.param ring_t0 = 935.92p
.param ring_tb = 39.434p
.param ring_tf = 1.398p
.param ring_kv = 1.1
