// ---------------------------------------------------------------------------
// oscillator.va    phase-domain oscillator, detectors and track-hold
// ---------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// Ring law: ln f on a uniform grid of 16 points in ln I
`define LAW(x, x0, dx, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15) \
    law16(x, x0, dx, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15)

module watchlock_osc(phi, div, freq, outside, sum, err, w_up, w_dn, early, move, smp, body,
                     band, fine, leg, master, acc, eh, ph, prev,
                     band0, band1, band2, band3, band4,
                     fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8,
                     leg0, leg1, leg2, leg3,
                     temp, run, hold, m7, m9, prop_en, ready, tau, near, dref);
    inout phi, div, freq, outside, sum, err, w_up, w_dn, early, move, smp, body;
    inout band, fine, leg, master, acc, eh, ph, prev;
    input band0, band1, band2, band3, band4;
    input fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8;
    input leg0, leg1, leg2, leg3;
    input temp, run, hold, m7, m9, prop_en, ready, tau, near, dref;
    electrical phi, div, freq, outside, sum, err, w_up, w_dn, early, move, smp, body;
    electrical band, fine, leg, master, acc, eh, ph, prev;
    electrical band0, band1, band2, band3, band4;
    electrical fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8;
    electrical leg0, leg1, leg2, leg3;
    electrical temp, run, hold, m7, m9, prop_en, ready, tau, near, dref;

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
    parameter real hold_gain   = 1e15;     // track-hold conductance while the gate is high
    parameter real hold_leak   = 1e-9;

    // Band currents at fine code 0 (uA), fine span and free-running rates
    // of the held core (GHz), at each temperature end
    parameter real span_cold = 0.3, span_hot = 0.3;
    parameter real band_cold0 = 100, band_cold1 = 100, band_cold2 = 100, band_cold3 = 100,
                   band_cold4 = 100, band_cold5 = 100, band_cold6 = 100, band_cold7 = 100,
                   band_cold8 = 100, band_cold9 = 100, band_cold10 = 100, band_cold11 = 100,
                   band_cold12 = 100, band_cold13 = 100, band_cold14 = 100, band_cold15 = 100,
                   band_cold16 = 100, band_cold17 = 100, band_cold18 = 100, band_cold19 = 100,
                   band_cold20 = 100, band_cold21 = 100, band_cold22 = 100, band_cold23 = 100,
                   band_cold24 = 100, band_cold25 = 100, band_cold26 = 100, band_cold27 = 100,
                   band_cold28 = 100, band_cold29 = 100, band_cold30 = 100, band_cold31 = 100;
    parameter real band_hot0 = 100, band_hot1 = 100, band_hot2 = 100, band_hot3 = 100,
                   band_hot4 = 100, band_hot5 = 100, band_hot6 = 100, band_hot7 = 100,
                   band_hot8 = 100, band_hot9 = 100, band_hot10 = 100, band_hot11 = 100,
                   band_hot12 = 100, band_hot13 = 100, band_hot14 = 100, band_hot15 = 100,
                   band_hot16 = 100, band_hot17 = 100, band_hot18 = 100, band_hot19 = 100,
                   band_hot20 = 100, band_hot21 = 100, band_hot22 = 100, band_hot23 = 100,
                   band_hot24 = 100, band_hot25 = 100, band_hot26 = 100, band_hot27 = 100,
                   band_hot28 = 100, band_hot29 = 100, band_hot30 = 100, band_hot31 = 100;
    parameter real free_cold0 = 1, free_cold1 = 1, free_cold2 = 1, free_cold3 = 1,
                   free_cold4 = 1, free_cold5 = 1, free_cold6 = 1, free_cold7 = 1,
                   free_cold8 = 1, free_cold9 = 1, free_cold10 = 1, free_cold11 = 1,
                   free_cold12 = 1, free_cold13 = 1, free_cold14 = 1, free_cold15 = 1;
    parameter real free_hot0 = 1, free_hot1 = 1, free_hot2 = 1, free_hot3 = 1,
                   free_hot4 = 1, free_hot5 = 1, free_hot6 = 1, free_hot7 = 1,
                   free_hot8 = 1, free_hot9 = 1, free_hot10 = 1, free_hot11 = 1,
                   free_hot12 = 1, free_hot13 = 1, free_hot14 = 1, free_hot15 = 1;

    parameter real cold_x0 = 4.0, cold_dx = 0.1;
    parameter real cold_y0 = 0, cold_y1 = 0, cold_y2 = 0, cold_y3 = 0, cold_y4 = 0, cold_y5 = 0,
                   cold_y6 = 0, cold_y7 = 0, cold_y8 = 0, cold_y9 = 0, cold_y10 = 0, cold_y11 = 0,
                   cold_y12 = 0, cold_y13 = 0, cold_y14 = 0, cold_y15 = 0;
    parameter real hot_x0 = 4.0, hot_dx = 0.1;
    parameter real hot_y0 = 0, hot_y1 = 0, hot_y2 = 0, hot_y3 = 0, hot_y4 = 0, hot_y5 = 0,
                   hot_y6 = 0, hot_y7 = 0, hot_y8 = 0, hot_y9 = 0, hot_y10 = 0, hot_y11 = 0,
                   hot_y12 = 0, hot_y13 = 0, hot_y14 = 0, hot_y15 = 0;

    // Bend of ln f at mid code from the line between the ends, at four
    // temperatures between them, by band
    parameter real bend_t1 = -10.0, bend_t2 = 25.0, bend_t3 = 60.0, bend_t4 = 95.0;
    parameter real bend1_0 = 0, bend1_1 = 0, bend1_2 = 0, bend1_3 = 0, bend1_4 = 0, bend1_5 = 0, bend1_6 = 0, bend1_7 = 0,
                   bend1_8 = 0, bend1_9 = 0, bend1_10 = 0, bend1_11 = 0, bend1_12 = 0, bend1_13 = 0, bend1_14 = 0, bend1_15 = 0,
                   bend1_16 = 0, bend1_17 = 0, bend1_18 = 0, bend1_19 = 0, bend1_20 = 0, bend1_21 = 0, bend1_22 = 0, bend1_23 = 0,
                   bend1_24 = 0, bend1_25 = 0, bend1_26 = 0, bend1_27 = 0, bend1_28 = 0, bend1_29 = 0, bend1_30 = 0, bend1_31 = 0;
    parameter real bend2_0 = 0, bend2_1 = 0, bend2_2 = 0, bend2_3 = 0, bend2_4 = 0, bend2_5 = 0, bend2_6 = 0, bend2_7 = 0,
                   bend2_8 = 0, bend2_9 = 0, bend2_10 = 0, bend2_11 = 0, bend2_12 = 0, bend2_13 = 0, bend2_14 = 0, bend2_15 = 0,
                   bend2_16 = 0, bend2_17 = 0, bend2_18 = 0, bend2_19 = 0, bend2_20 = 0, bend2_21 = 0, bend2_22 = 0, bend2_23 = 0,
                   bend2_24 = 0, bend2_25 = 0, bend2_26 = 0, bend2_27 = 0, bend2_28 = 0, bend2_29 = 0, bend2_30 = 0, bend2_31 = 0;
    parameter real bend3_0 = 0, bend3_1 = 0, bend3_2 = 0, bend3_3 = 0, bend3_4 = 0, bend3_5 = 0, bend3_6 = 0, bend3_7 = 0,
                   bend3_8 = 0, bend3_9 = 0, bend3_10 = 0, bend3_11 = 0, bend3_12 = 0, bend3_13 = 0, bend3_14 = 0, bend3_15 = 0,
                   bend3_16 = 0, bend3_17 = 0, bend3_18 = 0, bend3_19 = 0, bend3_20 = 0, bend3_21 = 0, bend3_22 = 0, bend3_23 = 0,
                   bend3_24 = 0, bend3_25 = 0, bend3_26 = 0, bend3_27 = 0, bend3_28 = 0, bend3_29 = 0, bend3_30 = 0, bend3_31 = 0;
    parameter real bend4_0 = 0, bend4_1 = 0, bend4_2 = 0, bend4_3 = 0, bend4_4 = 0, bend4_5 = 0, bend4_6 = 0, bend4_7 = 0,
                   bend4_8 = 0, bend4_9 = 0, bend4_10 = 0, bend4_11 = 0, bend4_12 = 0, bend4_13 = 0, bend4_14 = 0, bend4_15 = 0,
                   bend4_16 = 0, bend4_17 = 0, bend4_18 = 0, bend4_19 = 0, bend4_20 = 0, bend4_21 = 0, bend4_22 = 0, bend4_23 = 0,
                   bend4_24 = 0, bend4_25 = 0, bend4_26 = 0, bend4_27 = 0, bend4_28 = 0, bend4_29 = 0, bend4_30 = 0, bend4_31 = 0;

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

    // Code tables, linear between whole codes as a B-source pwl reads them
    analog function real table32;
        input x, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15, y16, y17,
            y18, y19, y20, y21, y22, y23, y24, y25, y26, y27, y28, y29, y30, y31;
        real x, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15, y16, y17, y18,
             y19, y20, y21, y22, y23, y24, y25, y26, y27, y28, y29, y30, y31;
        real ya, yb;
        integer k;
        begin
            k = floor(x);
            if (k < 0) k = 0;
            if (k > 30) k = 30;
            case (k)
                0: begin ya = y0; yb = y1; end
                1: begin ya = y1; yb = y2; end
                2: begin ya = y2; yb = y3; end
                3: begin ya = y3; yb = y4; end
                4: begin ya = y4; yb = y5; end
                5: begin ya = y5; yb = y6; end
                6: begin ya = y6; yb = y7; end
                7: begin ya = y7; yb = y8; end
                8: begin ya = y8; yb = y9; end
                9: begin ya = y9; yb = y10; end
                10: begin ya = y10; yb = y11; end
                11: begin ya = y11; yb = y12; end
                12: begin ya = y12; yb = y13; end
                13: begin ya = y13; yb = y14; end
                14: begin ya = y14; yb = y15; end
                15: begin ya = y15; yb = y16; end
                16: begin ya = y16; yb = y17; end
                17: begin ya = y17; yb = y18; end
                18: begin ya = y18; yb = y19; end
                19: begin ya = y19; yb = y20; end
                20: begin ya = y20; yb = y21; end
                21: begin ya = y21; yb = y22; end
                22: begin ya = y22; yb = y23; end
                23: begin ya = y23; yb = y24; end
                24: begin ya = y24; yb = y25; end
                25: begin ya = y25; yb = y26; end
                26: begin ya = y26; yb = y27; end
                27: begin ya = y27; yb = y28; end
                28: begin ya = y28; yb = y29; end
                29: begin ya = y29; yb = y30; end
                default: begin ya = y30; yb = y31; end
            endcase
            table32 = ya + (yb - ya) * (x - k);
        end
    endfunction

    analog function real table16;
        input x, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15;
        real x, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15;
        real ya, yb;
        integer k;
        begin
            k = floor(x);
            if (k < 0) k = 0;
            if (k > 14) k = 14;
            case (k)
                0: begin ya = y0; yb = y1; end
                1: begin ya = y1; yb = y2; end
                2: begin ya = y2; yb = y3; end
                3: begin ya = y3; yb = y4; end
                4: begin ya = y4; yb = y5; end
                5: begin ya = y5; yb = y6; end
                6: begin ya = y6; yb = y7; end
                7: begin ya = y7; yb = y8; end
                8: begin ya = y8; yb = y9; end
                9: begin ya = y9; yb = y10; end
                10: begin ya = y10; yb = y11; end
                11: begin ya = y11; yb = y12; end
                12: begin ya = y12; yb = y13; end
                13: begin ya = y13; yb = y14; end
                default: begin ya = y14; yb = y15; end
            endcase
            table16 = ya + (yb - ya) * (x - k);
        end
    endfunction

    real x, f0, fu, fd, fb, r0, ru, rd, rb, ratio, low, high, counter, lnc, lnh;
    real wu, wd, wb, pu, pd, pb, t, steer, whole, running;
    real du, dd, db, out0, outu, outd, outb;
    real e, lead, side, z;
    real band_code, fine_code, leg_code, i_cold, i_hot, free_cold, free_hot;
    real tc, b1, b2, b3, b4, curve, lift;

    analog begin
        // -------------------------------------------------------------------
        // Codes, control current (uA) and free-running rate (GHz)
        // -------------------------------------------------------------------
        band_code = (V(band0) + 2*V(band1) + 4*V(band2) + 8*V(band3) + 16*V(band4)) / vdd;
        fine_code = (V(fine0) + 2*V(fine1) + 4*V(fine2) + 8*V(fine3) + 16*V(fine4)
                     + 32*V(fine5) + 64*V(fine6) + 128*V(fine7) + 256*V(fine8)) / vdd;
        leg_code  = (V(leg0) + 2*V(leg1) + 4*V(leg2) + 8*V(leg3)) / vdd;
        V(band) <+ band_code;
        V(fine) <+ fine_code;
        V(leg)  <+ leg_code;

        i_cold = table32(band_code, band_cold0, band_cold1, band_cold2, band_cold3, band_cold4, band_cold5,
                         band_cold6, band_cold7, band_cold8, band_cold9, band_cold10, band_cold11, band_cold12,
                         band_cold13, band_cold14, band_cold15, band_cold16, band_cold17, band_cold18,
                         band_cold19, band_cold20, band_cold21, band_cold22, band_cold23, band_cold24,
                         band_cold25, band_cold26, band_cold27, band_cold28, band_cold29, band_cold30,
                         band_cold31) * (1 + span_cold*fine_code/511);
        i_hot  = table32(band_code, band_hot0, band_hot1, band_hot2, band_hot3, band_hot4, band_hot5,
                         band_hot6, band_hot7, band_hot8, band_hot9, band_hot10, band_hot11, band_hot12,
                         band_hot13, band_hot14, band_hot15, band_hot16, band_hot17, band_hot18, band_hot19,
                         band_hot20, band_hot21, band_hot22, band_hot23, band_hot24, band_hot25, band_hot26,
                         band_hot27, band_hot28, band_hot29, band_hot30, band_hot31) * (1 + span_hot*fine_code/511);
        free_cold = table16(leg_code, free_cold0, free_cold1, free_cold2, free_cold3, free_cold4, free_cold5,
                            free_cold6, free_cold7, free_cold8, free_cold9, free_cold10, free_cold11,
                            free_cold12, free_cold13, free_cold14, free_cold15);
        free_hot  = table16(leg_code, free_hot0, free_hot1, free_hot2, free_hot3, free_hot4, free_hot5,
                            free_hot6, free_hot7, free_hot8, free_hot9, free_hot10, free_hot11,
                            free_hot12, free_hot13, free_hot14, free_hot15);

        // -------------------------------------------------------------------
        // Curve between the ends, at mid code
        // -------------------------------------------------------------------
        b1 = table32(band_code, bend1_0, bend1_1, bend1_2, bend1_3, bend1_4, bend1_5, bend1_6, bend1_7,
                     bend1_8, bend1_9, bend1_10, bend1_11, bend1_12, bend1_13, bend1_14, bend1_15,
                     bend1_16, bend1_17, bend1_18, bend1_19, bend1_20, bend1_21, bend1_22, bend1_23,
                     bend1_24, bend1_25, bend1_26, bend1_27, bend1_28, bend1_29, bend1_30, bend1_31);
        b2 = table32(band_code, bend2_0, bend2_1, bend2_2, bend2_3, bend2_4, bend2_5, bend2_6, bend2_7,
                     bend2_8, bend2_9, bend2_10, bend2_11, bend2_12, bend2_13, bend2_14, bend2_15,
                     bend2_16, bend2_17, bend2_18, bend2_19, bend2_20, bend2_21, bend2_22, bend2_23,
                     bend2_24, bend2_25, bend2_26, bend2_27, bend2_28, bend2_29, bend2_30, bend2_31);
        b3 = table32(band_code, bend3_0, bend3_1, bend3_2, bend3_3, bend3_4, bend3_5, bend3_6, bend3_7,
                     bend3_8, bend3_9, bend3_10, bend3_11, bend3_12, bend3_13, bend3_14, bend3_15,
                     bend3_16, bend3_17, bend3_18, bend3_19, bend3_20, bend3_21, bend3_22, bend3_23,
                     bend3_24, bend3_25, bend3_26, bend3_27, bend3_28, bend3_29, bend3_30, bend3_31);
        b4 = table32(band_code, bend4_0, bend4_1, bend4_2, bend4_3, bend4_4, bend4_5, bend4_6, bend4_7,
                     bend4_8, bend4_9, bend4_10, bend4_11, bend4_12, bend4_13, bend4_14, bend4_15,
                     bend4_16, bend4_17, bend4_18, bend4_19, bend4_20, bend4_21, bend4_22, bend4_23,
                     bend4_24, bend4_25, bend4_26, bend4_27, bend4_28, bend4_29, bend4_30, bend4_31);
        tc = V(temp);
        if (tc <= bend_t1)
            curve = b1 * max(tc - t_cold, 0) / (bend_t1 - t_cold);
        else if (tc <= bend_t2)
            curve = b1 + (b2 - b1) * (tc - bend_t1) / (bend_t2 - bend_t1);
        else if (tc <= bend_t3)
            curve = b2 + (b3 - b2) * (tc - bend_t2) / (bend_t3 - bend_t2);
        else if (tc <= bend_t4)
            curve = b3 + (b4 - b3) * (tc - bend_t3) / (bend_t4 - bend_t3);
        else
            curve = b4 * max(t_hot - tc, 0) / (t_hot - bend_t4);
        lift = law_scale * exp(curve);

        // -------------------------------------------------------------------
        // Ring at each control current
        // -------------------------------------------------------------------
        x = (V(temp) - t_cold) / (t_hot - t_cold);

        lnc = ln(max(i_cold, 1e-3));
        lnh = ln(max(i_hot, 1e-3));
        f0 = lift * exp((1 - x) * `LAW(lnc, cold_x0, cold_dx, cold_y0, cold_y1, cold_y2, cold_y3,
                 cold_y4, cold_y5, cold_y6, cold_y7, cold_y8, cold_y9, cold_y10, cold_y11, cold_y12,
                 cold_y13, cold_y14, cold_y15)
               + x * `LAW(lnh, hot_x0, hot_dx, hot_y0, hot_y1, hot_y2, hot_y3, hot_y4, hot_y5, hot_y6,
                 hot_y7, hot_y8, hot_y9, hot_y10, hot_y11, hot_y12, hot_y13, hot_y14, hot_y15));
        lnc = ln(max(i_cold * (1 + share_up), 1e-3));
        lnh = ln(max(i_hot * (1 + share_up), 1e-3));
        fu = lift * exp((1 - x) * `LAW(lnc, cold_x0, cold_dx, cold_y0, cold_y1, cold_y2, cold_y3,
                 cold_y4, cold_y5, cold_y6, cold_y7, cold_y8, cold_y9, cold_y10, cold_y11, cold_y12,
                 cold_y13, cold_y14, cold_y15)
               + x * `LAW(lnh, hot_x0, hot_dx, hot_y0, hot_y1, hot_y2, hot_y3, hot_y4, hot_y5, hot_y6,
                 hot_y7, hot_y8, hot_y9, hot_y10, hot_y11, hot_y12, hot_y13, hot_y14, hot_y15));
        lnc = ln(max(i_cold * (1 - share_down), 1e-3));
        lnh = ln(max(i_hot * (1 - share_down), 1e-3));
        fd = lift * exp((1 - x) * `LAW(lnc, cold_x0, cold_dx, cold_y0, cold_y1, cold_y2, cold_y3,
                 cold_y4, cold_y5, cold_y6, cold_y7, cold_y8, cold_y9, cold_y10, cold_y11, cold_y12,
                 cold_y13, cold_y14, cold_y15)
               + x * `LAW(lnh, hot_x0, hot_dx, hot_y0, hot_y1, hot_y2, hot_y3, hot_y4, hot_y5, hot_y6,
                 hot_y7, hot_y8, hot_y9, hot_y10, hot_y11, hot_y12, hot_y13, hot_y14, hot_y15));
        lnc = ln(max(i_cold * (1 + share_up - share_down), 1e-3));
        lnh = ln(max(i_hot * (1 + share_up - share_down), 1e-3));
        fb = lift * exp((1 - x) * `LAW(lnc, cold_x0, cold_dx, cold_y0, cold_y1, cold_y2, cold_y3,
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
            r0 = exp((1 - x) * ln(max(free_cold, 1e-3)) + x * ln(max(free_hot, 1e-3))) / 8;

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

        // -------------------------------------------------------------------
        // Track-holds
        // -------------------------------------------------------------------
        // Each output tracks its input while its gate is high and holds its
        // last value while the gate is low.
        I(master) <+ hold_gain * V(body) * (V(master) - V(sum))    + hold_leak * V(master) + ddt(V(master));
        I(acc)    <+ hold_gain * V(move) * (V(acc) - V(master))    + hold_leak * V(acc)    + ddt(V(acc));
        I(eh)     <+ hold_gain * V(smp)  * (V(eh) - V(err))        + hold_leak * V(eh)     + ddt(V(eh));
        I(ph)     <+ hold_gain * V(smp)  * (V(ph) - V(prop_en))    + hold_leak * V(ph)     + ddt(V(ph));
        I(prev)   <+ hold_gain * V(body) * (V(prev) - V(early))    + hold_leak * V(prev)   + ddt(V(prev));
    end
endmodule

