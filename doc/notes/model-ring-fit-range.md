# model: linear ring law over every band

A least-squares fit of T = t0 + tb·band + tf·fine to the whole tuning table at typ left residuals of up to 0.94 % (at band 16), because the band step shrinks slightly towards the slow bands. At 600 MHz that is about eleven fine codes, so the model would lock on a code far from the transistor ring's.

The fit is now made over bands 16 to 64, the bands that serve 300 to 600 MHz at typ, where the largest residual is 0.11 % (about one fine code). Lock codes taken from the model must come from a band inside the fitted range.
