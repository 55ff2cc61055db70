// ----------------------------------------------------------------------
// ring.va  behavioural ring as a phase integrator
// ----------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module jiastride_ring_va(vdd, vss, en, band6, band5, band4, band3, band2, band1, band0,
                         fine6, fine5, fine4, fine3, fine2, fine1, fine0,
                         prop_n3, prop_n2, prop_n1, prop_n0, dith_n, ck, trim);
    inout  vdd, vss, ck;
    input  trim;
    input  en, band6, band5, band4, band3, band2, band1, band0;
    input  fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    input  prop_n3, prop_n2, prop_n1, prop_n0, dith_n;
    electrical vdd, vss, en, band6, band5, band4, band3, band2, band1, band0;
    electrical fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical prop_n3, prop_n2, prop_n1, prop_n0, dith_n, ck, trim;
    electrical phase;

    // period law
    parameter real t0    = 935.9e-12 from (0:inf);   // band 0, no load (s)
    parameter real tb    = 39.43e-12 from [0:inf);   // one band code (s)
    parameter real tb2   = 0.0;                      // band curvature (s)
    parameter real tf    = 1.398e-12 from [0:inf);   // one fine unit (s)
    parameter real tfb   = 0.0;                      // fine unit change per band (s)
    parameter real kv    = 1.7       from [0:inf);   // period slope with supply (1/V)
    parameter real kv2   = 0.0;                      // period curvature with supply (1/V^2)
    parameter real vnom  = 1.2;
    parameter real wp    = 0.25      from [0:inf);   // proportional load per quarter unit (fine units)
    parameter real wd    = 1.0       from [0:inf);   // dither load (fine units)

    // start and output shape
    parameter real park  = 0.75;                     // phase held while stopped (cycles)
    parameter real tpark = 20e-12    from (0:inf);
    parameter real sharp = 8.0       from (0:inf);
    parameter real vbit  = 0.6;
    parameter real wbit  = 0.02      from (0:inf);

    // time step; tref = 0 leaves it free
    parameter real tref  = 0.0       from [0:inf);   // reference period (s)
    parameter real tedge = 0.0;                      // first reference crossing (s)
    parameter real lag   = 5e-12     from (0:inf);   // point after an edge, fine step (s)
    parameter real most  = 0.0625    from (0:inf);   // longest step (periods)

    real supply, drop, run, band, fine, prop, dith, load, period, target;
    real to_edge, to_ref, step;

    analog function real level;
        input v, vth, w;
        real v, vth, w;
        level = 0.5 * (1 + tanh((v - vth) / w));
    endfunction

    // 1 while a bit is between its levels
    analog function real moving;
        input v, high;
        real v, high;
        moving = (v > 0.02 * high && v < 0.98 * high) ? 1.0 : 0.0;
    endfunction

    analog begin
        supply = V(vdd, vss);
        run    = level(V(en, vss), vbit, wbit);

        // codes from the bit voltages
        band = 64 * level(V(band6, vss), vbit, wbit) + 32 * level(V(band5, vss), vbit, wbit)
             + 16 * level(V(band4, vss), vbit, wbit) +  8 * level(V(band3, vss), vbit, wbit)
             +  4 * level(V(band2, vss), vbit, wbit) +  2 * level(V(band1, vss), vbit, wbit)
             +      level(V(band0, vss), vbit, wbit);
        fine = 64 * level(V(fine6, vss), vbit, wbit) + 32 * level(V(fine5, vss), vbit, wbit)
             + 16 * level(V(fine4, vss), vbit, wbit) +  8 * level(V(fine3, vss), vbit, wbit)
             +  4 * level(V(fine2, vss), vbit, wbit) +  2 * level(V(fine1, vss), vbit, wbit)
             +      level(V(fine0, vss), vbit, wbit);

        // active-low loads, proportional in quarter units
        prop = 8 * (1 - level(V(prop_n3, vss), vbit, wbit)) + 4 * (1 - level(V(prop_n2, vss), vbit, wbit))
             + 2 * (1 - level(V(prop_n1, vss), vbit, wbit)) +     (1 - level(V(prop_n0, vss), vbit, wbit));
        dith = 1 - level(V(dith_n, vss), vbit, wbit);
        load = fine + wd * dith + wp * prop;

        // trim is a relative frequency offset, for drift while stopped
        drop   = vnom - supply;
        period = (t0 + tb * band + tb2 * band * band + (tf + tfb * band) * load)
               * (1 + kv * drop + kv2 * drop * drop) / (1 + V(trim, vss));

        // phase in cycles, parked while stopped
        target = floor(V(phase)) + park;
        I(phase) <+ 1e-12 * (ddt(V(phase)) - run / period + (1 - run) * (V(phase) - target) / tpark);

        V(ck, vss) <+ 0.5 * supply * (1 + tanh(sharp * sin(2 * `M_PI * V(phase))));

        // time step
        // The bridges into the logic see an edge only at a time point, so a
        // point is placed lag after every ck edge (phase a multiple of one
        // half) and every reference crossing, and the logic sees each edge
        // late by exactly lag. A code reaches the ring as the ramp of its
        // bridge, in which the period jumps, so the step after a bridge
        // event is kept short by the longest step (most) and is held at
        // lag while a bit is between its levels.
        if (tref > 0) begin
            to_edge = ((floor(2 * V(phase)) + 1) / 2 - V(phase)) * period + lag;
            to_ref  = $abstime - tedge - lag;
            to_ref  = tref - (to_ref - tref * floor(to_ref / tref));
            step    = max(min(min(to_edge, to_ref), most * period), 0.1 * lag);

            // A stopping ring settles on its park phase with a time
            // constant of tpark, which trap would ring through at a long
            // step.
            if (run < 0.999)
                step = min(step, tpark);
            if (moving(V(en, vss), vnom)
                + moving(V(band6, vss), vnom) + moving(V(band5, vss), vnom)
                + moving(V(band4, vss), vnom) + moving(V(band3, vss), vnom)
                + moving(V(band2, vss), vnom) + moving(V(band1, vss), vnom)
                + moving(V(band0, vss), vnom)
                + moving(V(fine6, vss), vnom) + moving(V(fine5, vss), vnom)
                + moving(V(fine4, vss), vnom) + moving(V(fine3, vss), vnom)
                + moving(V(fine2, vss), vnom) + moving(V(fine1, vss), vnom)
                + moving(V(fine0, vss), vnom)
                + moving(V(prop_n3, vss), vnom) + moving(V(prop_n2, vss), vnom)
                + moving(V(prop_n1, vss), vnom) + moving(V(prop_n0, vss), vnom)
                + moving(V(dith_n, vss), vnom) > 0)
                step = min(step, lag);
            $bound_step(step);
        end
    end
endmodule
