// ---------------------------------------------------------------------------
// oscillator.va    phase-domain oscillator, detectors and track-hold
// ---------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// Ring law: ln f on a uniform grid of 16 points in ln I
`define LAW(x, x0, dx, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15) \
    law16(x, x0, dx, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15)

module watchlock_osc(phi, div, freq, outside, sum, err, w_up, w_dn, early, move, smp, body,
                     i_cold, i_hot, temp, run, hold, m7, m9, free_cold, free_hot, ready, tau, near,
                     acc, eh, ph, prev, dref);
    inout phi, div, freq, outside, sum, err, w_up, w_dn, early, move, smp, body;
    input i_cold, i_hot, temp, run, hold, m7, m9, free_cold, free_hot, ready, tau, near;
    input acc, eh, ph, prev, dref;
    electrical phi, div, freq, outside, sum, err, w_up, w_dn, early, move, smp, body;
    electrical i_cold, i_hot, temp, run, hold, m7, m9, free_cold, free_hot, ready, tau, near;
    electrical acc, eh, ph, prev, dref;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------

    parameter real vdd         = 0.7;
    parameter real f_ref       = 0.4;      // GHz
    parameter real law_scale   = 1.0;
    parameter real share_up    = 0.1;
    parameter real share_down  = 0.1;
    parameter real t_cold      = -40.0;
    parameter real t_hot       = 125.0;
    parameter real low_cold    = 4.0;      // divide-by-2 window (GHz)
    parameter real high_cold   = 10.0;
    parameter real low_hot     = 4.0;
    parameter real high_hot    = 10.0;
    parameter real ratio_above = 3.0;
    parameter real div_shift   = 0.25;     // reference cycles
    parameter real t_ref_ps    = 2500.0;
    parameter real overlap_ps  = 10.0;
    parameter real gain_zero   = 1.0;
    parameter real excess_early_ps = 0.0;   // long pulse less the error, large errors
    parameter real excess_late_ps  = 0.0;
    parameter real pulse_max_ps = 2000.0;
    parameter real offset_ps   = 0.0;
    parameter real hysteresis_ps = 0.0;
    parameter real duty        = 0.5;

    parameter real cold_x0 = 4.0, cold_dx = 0.1;
    parameter real cold_y0 = 0, cold_y1 = 0, cold_y2 = 0, cold_y3 = 0, cold_y4 = 0, cold_y5 = 0,
                   cold_y6 = 0, cold_y7 = 0, cold_y8 = 0, cold_y9 = 0, cold_y10 = 0, cold_y11 = 0,
                   cold_y12 = 0, cold_y13 = 0, cold_y14 = 0, cold_y15 = 0;
    parameter real hot_x0 = 4.0, hot_dx = 0.1;
    parameter real hot_y0 = 0, hot_y1 = 0, hot_y2 = 0, hot_y3 = 0, hot_y4 = 0, hot_y5 = 0,
                   hot_y6 = 0, hot_y7 = 0, hot_y8 = 0, hot_y9 = 0, hot_y10 = 0, hot_y11 = 0,
                   hot_y12 = 0, hot_y13 = 0, hot_y14 = 0, hot_y15 = 0;

    analog function real law16;
        input x, x0, dx, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15;
        real x, x0, dx, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15;
        real u, ya, yb;
        integer k;
        begin
            u = (x - x0) / dx;
            k = floor(u);
            if (k < 0) k = 0;
            if (k > 14) k = 14;
            case (k)
                0:  begin ya = y0;  yb = y1;  end
                1:  begin ya = y1;  yb = y2;  end
                2:  begin ya = y2;  yb = y3;  end
                3:  begin ya = y3;  yb = y4;  end
                4:  begin ya = y4;  yb = y5;  end
                5:  begin ya = y5;  yb = y6;  end
                6:  begin ya = y6;  yb = y7;  end
                7:  begin ya = y7;  yb = y8;  end
                8:  begin ya = y8;  yb = y9;  end
                9:  begin ya = y9;  yb = y10; end
                10: begin ya = y10; yb = y11; end
                11: begin ya = y11; yb = y12; end
                12: begin ya = y12; yb = y13; end
                13: begin ya = y13; yb = y14; end
                default: begin ya = y14; yb = y15; end
            endcase
            law16 = ya + (yb - ya) * (u - k);
        end
    endfunction

    real x, f0, fu, fd, fb, r0, ru, rd, rb, ratio, low, high, counter, lnc, lnh;
    real wu, wd, wb, pu, pd, pb, t, steer, whole, running;
    real du, dd, db, out0, outu, outd, outb;
    real e, lead, side, z;

    analog begin
        // -------------------------------------------------------------------
        // Ring at each control current
        // -------------------------------------------------------------------
        x = (V(temp) - t_cold) / (t_hot - t_cold);

        lnc = ln(max(V(i_cold), 1e-3));
        lnh = ln(max(V(i_hot), 1e-3));
        f0 = law_scale * exp((1 - x) * `LAW(lnc, cold_x0, cold_dx, cold_y0, cold_y1, cold_y2, cold_y3,
                 cold_y4, cold_y5, cold_y6, cold_y7, cold_y8, cold_y9, cold_y10, cold_y11, cold_y12,
                 cold_y13, cold_y14, cold_y15)
               + x * `LAW(lnh, hot_x0, hot_dx, hot_y0, hot_y1, hot_y2, hot_y3, hot_y4, hot_y5, hot_y6,
                 hot_y7, hot_y8, hot_y9, hot_y10, hot_y11, hot_y12, hot_y13, hot_y14, hot_y15));
        lnc = ln(max(V(i_cold) * (1 + share_up), 1e-3));
        lnh = ln(max(V(i_hot) * (1 + share_up), 1e-3));
        fu = law_scale * exp((1 - x) * `LAW(lnc, cold_x0, cold_dx, cold_y0, cold_y1, cold_y2, cold_y3,
                 cold_y4, cold_y5, cold_y6, cold_y7, cold_y8, cold_y9, cold_y10, cold_y11, cold_y12,
                 cold_y13, cold_y14, cold_y15)
               + x * `LAW(lnh, hot_x0, hot_dx, hot_y0, hot_y1, hot_y2, hot_y3, hot_y4, hot_y5, hot_y6,
                 hot_y7, hot_y8, hot_y9, hot_y10, hot_y11, hot_y12, hot_y13, hot_y14, hot_y15));
        lnc = ln(max(V(i_cold) * (1 - share_down), 1e-3));
        lnh = ln(max(V(i_hot) * (1 - share_down), 1e-3));
        fd = law_scale * exp((1 - x) * `LAW(lnc, cold_x0, cold_dx, cold_y0, cold_y1, cold_y2, cold_y3,
                 cold_y4, cold_y5, cold_y6, cold_y7, cold_y8, cold_y9, cold_y10, cold_y11, cold_y12,
                 cold_y13, cold_y14, cold_y15)
               + x * `LAW(lnh, hot_x0, hot_dx, hot_y0, hot_y1, hot_y2, hot_y3, hot_y4, hot_y5, hot_y6,
                 hot_y7, hot_y8, hot_y9, hot_y10, hot_y11, hot_y12, hot_y13, hot_y14, hot_y15));
        lnc = ln(max(V(i_cold) * (1 + share_up - share_down), 1e-3));
        lnh = ln(max(V(i_hot) * (1 + share_up - share_down), 1e-3));
        fb = law_scale * exp((1 - x) * `LAW(lnc, cold_x0, cold_dx, cold_y0, cold_y1, cold_y2, cold_y3,
                 cold_y4, cold_y5, cold_y6, cold_y7, cold_y8, cold_y9, cold_y10, cold_y11, cold_y12,
                 cold_y13, cold_y14, cold_y15)
               + x * `LAW(lnh, hot_x0, hot_dx, hot_y0, hot_y1, hot_y2, hot_y3, hot_y4, hot_y5, hot_y6,
                 hot_y7, hot_y8, hot_y9, hot_y10, hot_y11, hot_y12, hot_y13, hot_y14, hot_y15));

        // -------------------------------------------------------------------
        // Divided rate (GHz)
        // -------------------------------------------------------------------
        low  = low_cold + x * (low_hot - low_cold);
        high = high_cold + x * (high_hot - high_cold);
        counter = V(m7) > vdd / 2 ? 7 : V(m9) > vdd / 2 ? 9 : 8;
        running = V(run) > vdd / 2 ? 1 : 0;

        ratio = f0 < low ? 1 : f0 > high ? ratio_above : 2;
        out0 = ratio == 2 ? 0 : 1;
        r0 = running * f0 / (ratio * counter);
        ratio = fu < low ? 1 : fu > high ? ratio_above : 2;
        outu = ratio == 2 ? 0 : 1;
        ru = running * fu / (ratio * counter);
        ratio = fd < low ? 1 : fd > high ? ratio_above : 2;
        outd = ratio == 2 ? 0 : 1;
        rd = running * fd / (ratio * counter);
        ratio = fb < low ? 1 : fb > high ? ratio_above : 2;
        outb = ratio == 2 ? 0 : 1;
        rb = running * fb / (ratio * counter);

        // The held core free-runs into the counter, forced to divide by 8.
        if (V(hold) > vdd / 2)
            r0 = exp((1 - x) * ln(max(V(free_cold), 1e-3)) + x * ln(max(V(free_hot), 1e-3))) / 8;

        // -------------------------------------------------------------------
        // Cycle gates
        // -------------------------------------------------------------------
        // acc takes the finished pulse while tau falls, the detectors track
        // while tau is zero, and the master and prior decision track the rest.
        V(move) <+ V(tau) > 0 ? V(near) : 0;
        V(smp)  <+ V(tau) > 0 ? 0 : V(near);
        V(body) <+ V(near) > 0 ? 0 : 1;

        // -------------------------------------------------------------------
        // PFD
        // -------------------------------------------------------------------
        // Time error (ps, positive = divided clock late) at the edge, wrapped
        // before the hold, so that the held value never sweeps across many
        // cycles in one step while the ring is far off its rate.
        V(err) <+ V(phi) - V(dref) - t_ref_ps * floor((V(phi) - V(dref)) / t_ref_ps + 0.5);

        e = V(eh);
        if (e > 0)
            lead = min(gain_zero * e, e + excess_late_ps);
        else
            lead = max(gain_zero * e, e - excess_early_ps);
        wu = V(ph) > vdd / 2 ? min(overlap_ps + max(lead, 0), pulse_max_ps) : 0;
        wd = V(ph) > vdd / 2 ? min(overlap_ps - min(lead, 0), pulse_max_ps) : 0;
        V(w_up) <+ wu;
        V(w_dn) <+ wd;

        // -------------------------------------------------------------------
        // BBPD
        // -------------------------------------------------------------------
        // The held previous decision widens its own level by half the
        // hysteresis at each end.
        side = V(prev) > vdd / 2 ? 1 : -1;
        z = -(e + offset_ps) / t_ref_ps + side * hysteresis_ps / (2 * t_ref_ps);
        V(early) <+ (z - floor(z)) < duty + side * hysteresis_ps / t_ref_ps ? vdd : 0;

        // -------------------------------------------------------------------
        // Steering pulses
        // -------------------------------------------------------------------
        // Both sources are on for the shorter pulse, one alone for the rest.
        // The phase of a pulse in progress is a charge, so it is exact at
        // every time point whatever the step. Before the next edge tau falls
        // to zero and the same phase is moved into the held sum acc.
        wu = max(wu, 0);
        wd = max(wd, 0);
        wb = min(wu, wd);
        t  = V(tau);
        pu = min(max(t, 0), wu);
        pd = min(max(t, 0), wd);
        pb = min(max(t, 0), wb);
        du = (ru - r0) / f_ref;
        dd = (rd - r0) / f_ref;
        db = (rb - r0) / f_ref;
        steer = -(db * pb + du * (pu - pb) + dd * (pd - pb));
        whole = -(db * wb + du * (wu - wb) + dd * (wd - wb));

        // -------------------------------------------------------------------
        // Phase (ps of reference time, positive = divided clock late)
        // -------------------------------------------------------------------
        I(phi) <+ ddt(V(phi) - steer - V(acc));
        I(phi) <+ -1e12 * V(ready) * (1 - r0 / f_ref);
        V(sum) <+ V(acc) + whole;

        // The counter's clock runs div_shift behind the phase, so that the
        // phase moved into acc at each edge never lands on one of its edges.
        V(div)  <+ vdd / 2 * (1 + sin(`M_TWO_PI * (f_ref * 1e9 * $abstime - V(phi) * 1e-12 * f_ref * 1e9
                                                   - div_shift)));
        V(freq) <+ running * f0;
        V(outside) <+ running * (1 - V(hold) / vdd) * max(max(out0, (wu - wb > 0) * outu),
                                                          max((wd - wb > 0) * outd, (wb > 0) * outb));
    end
endmodule


// Track while gate is high, hold the last value while it is low
module watchlock_track(in, out, gate);
    input in, gate;
    inout out;
    electrical in, out, gate;
    parameter real gain = 1e15;
    parameter real leak = 1e-9;

    analog begin
        I(out) <+ gain * V(gate) * (V(out) - V(in)) + leak * V(out) + ddt(V(out));
    end
endmodule
