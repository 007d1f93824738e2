// ---------------------------------------------------------------------------
// analog_model.sv    real-valued ring, dividers and detectors
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module analog_model (
    input  logic [4:0]  band,
    input  logic [4:0]  fine_bin,
    input  logic [14:0] fine_unit,
    input  logic [3:0]  leg,
    input  logic        m7,
    input  logic        m9,
    input  logic        osc_en,
    input  logic        hold,
    input  logic        prop_en,
    output logic        ref_clk,
    output logic        div_clk,
    output logic        early
);

    localparam real PERIOD      = 2500.0;
    localparam real FIRST_EDGE  = 1000.0;
    localparam real CODE_DELAY  = 20.0;
    localparam real BBPD_DELAY  = 30.0;
    localparam real NEVER       = 1.0e30;

    // ------------------------------------------------------------------
    // Corner data
    // ------------------------------------------------------------------

    // Ring, typed in from the ring bench (benches/ring.py, schematic) at
    // tt, ss and ff at -40 and 125 C and at tt, 25 C. Mid code (fine 256)
    // of every band in GHz, and band 0, fine 0 and band 31, fine 511 for
    // the slope over the fine codes.
    real ring_low  [3][2] = '{'{2.589, 2.468}, '{2.695, 2.638}, '{2.620, 2.493}};
    real ring_high [3][2] = '{'{9.965, 9.851}, '{9.812, 9.292}, '{10.29, 10.50}};
    real ring_mid  [3][2][32] = '{
        '{
            // tt, -40 C
            '{3.040, 3.238, 3.436, 3.634, 3.831, 4.028, 4.224, 4.420,
              4.615, 4.810, 5.004, 5.198, 5.391, 5.583, 5.775, 5.966,
              6.156, 6.346, 6.535, 6.724, 6.911, 7.097, 7.283, 7.467,
              7.651, 7.834, 8.015, 8.196, 8.375, 8.553, 8.730, 8.906},
            // tt, 125 C
            '{3.084, 3.287, 3.491, 3.694, 3.896, 4.098, 4.299, 4.499,
              4.698, 4.896, 5.093, 5.289, 5.484, 5.677, 5.869, 6.060,
              6.249, 6.436, 6.622, 6.805, 6.987, 7.167, 7.345, 7.521,
              7.694, 7.865, 8.033, 8.199, 8.363, 8.524, 8.690, 8.854}
        },
        '{
            // ss, -40 C
            '{3.141, 3.342, 3.543, 3.743, 3.943, 4.141, 4.339, 4.535,
              4.731, 4.927, 5.120, 5.313, 5.504, 5.695, 5.884, 6.072,
              6.258, 6.443, 6.627, 6.809, 6.990, 7.169, 7.346, 7.522,
              7.697, 7.869, 8.039, 8.208, 8.375, 8.540, 8.703, 8.864},
            // ss, 125 C
            '{3.225, 3.431, 3.635, 3.838, 4.039, 4.241, 4.439, 4.634,
              4.828, 5.019, 5.208, 5.394, 5.579, 5.761, 5.939, 6.115,
              6.288, 6.459, 6.627, 6.791, 6.952, 7.109, 7.263, 7.413,
              7.561, 7.705, 7.846, 7.985, 8.116, 8.247, 8.383, 8.526}
        },
        '{
            // ff, -40 C
            '{3.092, 3.294, 3.496, 3.697, 3.897, 4.098, 4.298, 4.498,
              4.698, 4.898, 5.097, 5.296, 5.493, 5.690, 5.887, 6.084,
              6.280, 6.475, 6.670, 6.865, 7.059, 7.254, 7.448, 7.641,
              7.835, 8.028, 8.218, 8.408, 8.597, 8.786, 8.973, 9.159},
            // ff, 125 C
            '{3.155, 3.366, 3.576, 3.787, 3.997, 4.207, 4.416, 4.625,
              4.834, 5.041, 5.248, 5.455, 5.660, 5.865, 6.068, 6.271,
              6.473, 6.674, 6.873, 7.072, 7.269, 7.464, 7.658, 7.851,
              8.042, 8.231, 8.419, 8.606, 8.787, 8.969, 9.153, 9.325}
        }
    };

    // At 25 C the tt ring runs 1.9 to 3.2 % below the line through its two
    // ends, so tt is interpolated through the 25 C run.
    localparam real ROOM_LOW  = 2.496;
    localparam real ROOM_HIGH = 9.748;
    real room_mid [32] = '{2.959, 3.155, 3.351, 3.546, 3.741, 3.935, 4.129, 4.323,
                          4.516, 4.709, 4.900, 5.091, 5.282, 5.471, 5.660, 5.848,
                          6.036, 6.222, 6.408, 6.593, 6.776, 6.959, 7.140, 7.320,
                          7.499, 7.677, 7.853, 8.028, 8.201, 8.373, 8.544, 8.713};

    // Band DAC 79 to 222 uA over bands 0 to 31 and fine span 34.3 % of
    // I_band, from the DAC bench at tt (datasheet, section 4.2).
    localparam real BAND_FIRST = 79.0;
    localparam real BAND_LAST  = 222.0;
    localparam real FINE_SPAN  = 0.343;

    // Dynamic divider, typed in from the sign-off divider run at each corner
    // and temperature end (watchlock divider, sections 5 and 6). Free-running
    // rate against leg code c fitted as 1 / (t0 + 1 / (g0 + g1 c)), t0 in ns
    // and g in GHz, to the trim rates and to the rate at the trimmed code,
    // within 6 MHz. Window edges (free, low, high in GHz) are used as shares
    // of the free-running rate. That run stops its walk at 4.002 and
    // 10.077 GHz, so the cold high and hot low edges come from the same
    // window deck walked on past those points at the same codes.
    real free_t0 [3][2] = '{'{0.04985, 0.04765}, '{0.06013, 0.05980}, '{0.04526, 0.03839}};
    real free_g0 [3][2] = '{'{3.0588, 2.3067}, '{2.3180, 1.8084}, '{3.8823, 2.8387}};
    real free_g1 [3][2] = '{'{0.5023, 0.3919}, '{0.3732, 0.3081}, '{0.6552, 0.4764}};
    real window_free [3][2] = '{'{4.953, 3.269}, '{4.636, 3.400}, '{5.025, 3.309}};
    real window_low  [3][2] = '{'{4.758, 3.177}, '{4.578, 3.302}, '{4.758, 3.177}};
    real window_high [3][2] = '{'{13.710, 8.639}, '{12.941, 8.807}, '{13.976, 8.639}};

    // Above the window the core divides by 3 up to span times the top edge
    // and by 4 beyond it, the span interpolated in temperature. Cold, the
    // first point past the top already reads /4 or /3,4. Hot, /3 holds to
    // about 1.06 times the top (tt, ss) and 1.08 (ff).
    real divide_by_3_span [3][2] = '{'{1.00, 1.06}, '{1.00, 1.06}, '{1.00, 1.08}};

    // ------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------

    int  corner        = 0;
    real temperature   = 25.0;
    real temp_rate     = 0.0;      // C per reference cycle
    real ring_scale    = 1.0;
    real free_scale    = 1.0;
    real beta          = 0.12;
    int  force_ratio   = 0;
    int  aligned       = 0;
    real aligned_jitter = 20.0;    // ps, uniform
    real bbpd_sigma    = 0.0;      // ps rms at the sampling instant
    int  seed          = 11;

    // A compensated ring: frozen at ring_temp and drifting by ring_drift
    // per C of the model temperature, while the divider keeps its own
    // temperature law.
    int  ring_compensated = 0;
    real ring_temp        = 25.0;
    real ring_drift       = 0.0;

    // ------------------------------------------------------------------
    // Observations
    // ------------------------------------------------------------------

    real ring_ghz_now   = 0.0;
    int  ratio_now      = 0;
    real phase_error    = 0.0;
    real error_peak     = 0.0;
    int  slips          = 0;
    int  both_ratios    = 0;
    int  div_rises      = 0;

    // ------------------------------------------------------------------
    // Laws
    // ------------------------------------------------------------------

    function automatic real band_law(input int code, input int fine_code);
        return (BAND_FIRST + (BAND_LAST - BAND_FIRST) * code / 31.0) / BAND_FIRST
               * (1.0 + FINE_SPAN * fine_code / 512.0);
    endfunction

    // linear in temperature, through 25 C at tt
    function automatic real ring_law(input real cold, input real room, input real hot,
                                     input real celsius);
        if (corner != 0)
            return share(cold, hot, celsius);
        if (celsius <= 25.0)
            return cold + (room - cold) * (celsius + 40.0) / 65.0;
        return room + (hot - room) * (celsius - 25.0) / 100.0;
    endfunction

    function automatic real ring_ghz(input int code, input int fine_code, input real celsius);
        real low, high, mid, gamma;
        low   = ring_law(ring_low[corner][0], ROOM_LOW, ring_low[corner][1], celsius);
        high  = ring_law(ring_high[corner][0], ROOM_HIGH, ring_high[corner][1], celsius);
        mid   = ring_law(ring_mid[corner][0][code], room_mid[code], ring_mid[corner][1][code], celsius);
        gamma = $ln(high / low) / $ln(band_law(31, 511));
        return mid * $pow(band_law(code, fine_code) / band_law(code, 256), gamma);
    endfunction

    function automatic real share(input real a, input real b, input real celsius);
        return a + (b - a) * (celsius + 40.0) / 165.0;
    endfunction

    function automatic real free_ghz(input int code, input real celsius);
        real cold, hot;
        cold = 1.0 / (free_t0[corner][0] + 1.0 / (free_g0[corner][0] + free_g1[corner][0] * code));
        hot  = 1.0 / (free_t0[corner][1] + 1.0 / (free_g0[corner][1] + free_g1[corner][1] * code));
        return free_scale * $exp(share($ln(cold), $ln(hot), celsius));
    endfunction

    function automatic int divider_ratio(input real ghz, input int code, input real celsius);
        real free, low, high;
        free = free_ghz(code, celsius);
        low  = free * share(window_low[corner][0] / window_free[corner][0],
                            window_low[corner][1] / window_free[corner][1], celsius);
        high = free * share(window_high[corner][0] / window_free[corner][0],
                            window_high[corner][1] / window_free[corner][1], celsius);
        if (ghz < low)
            return 1;
        if (ghz <= high)
            return 2;
        if (ghz <= high * share(divide_by_3_span[corner][0], divide_by_3_span[corner][1], celsius))
            return 3;
        return 4;
    endfunction

    // mid-code ring at the model's settings, for the bench
    function automatic real ring_at(input int code, input int fine_code);
        if (ring_compensated)
            return ring_scale * ring_ghz(code, fine_code, ring_temp)
                   * (1.0 - ring_drift * (temperature - ring_temp));
        return ring_scale * ring_ghz(code, fine_code, temperature);
    endfunction

    function automatic real free_at(input int code);
        return free_ghz(code, temperature);
    endfunction

    function automatic int ratio_at(input real ghz);
        return divider_ratio(ghz, leg, temperature);
    endfunction

    // ------------------------------------------------------------------
    // Loop state
    // ------------------------------------------------------------------

    real t_last      = 0.0;     // time of the last advance
    real position    = 0.0;     // counter input cycles since the last div_clk rise
    real f_in        = 0.0;     // counter input rate, cycles per ps
    real t_ref_next  = FIRST_EDGE;
    real t_sample    = NEVER;
    real t_ref_rise  = -PERIOD;
    real t_div_last  = 0.0;
    real t_div_rise  = NEVER;
    real t_div_fall  = NEVER;
    int  count_ratio = 8;
    int  high_count  = 4;
    logic up = 1'b0;
    logic dn = 1'b0;
    logic enabled = 1'b0;

    int  noise_seed;
    int  jitter_seed;

    function automatic int fine_code();
        return int'(fine_bin) + 32 * $countones(fine_unit);
    endfunction

    task automatic update_rate();
        real ghz;
        int  ratio;
        count_ratio = m7 ? 7 : (m9 ? 9 : 8);
        high_count  = m7 ? 3 : 4;
        if (m7 && m9)
            both_ratios++;
        ghz = 0.0;
        ratio = 0;
        if (hold) begin
            ghz = free_ghz(leg, temperature);
            f_in = ghz * 1.0e-3;
        end else if (osc_en) begin
            ghz = ring_at(band, fine_code());
            if (prop_en)
                ghz = ghz * (1.0 + beta * (real'(up) - real'(dn)));
            ratio = (force_ratio != 0) ? force_ratio : divider_ratio(ghz, leg, temperature);
            if (prop_en && ratio != 2 && ratio_now == 2)
                slips++;
            f_in = ghz * 1.0e-3 / ratio;
        end else begin
            f_in = 0.0;
        end
        ring_ghz_now = ghz;
        ratio_now    = ratio;
    endtask

    // div_clk level a short time dt away from now, from the last and the
    // next counter step
    function automatic logic level_at(input real now, input real dt);
        real next_step;
        next_step = div_clk ? t_last + (high_count - position) / f_in
                            : t_last + (count_ratio - position) / f_in;
        if (f_in <= 0.0)
            next_step = NEVER;
        if (dt < 0.0 && now - t_div_last < -dt)
            return !div_clk;
        if (dt > 0.0 && next_step - now <= dt)
            return !div_clk;
        return div_clk;
    endfunction

    // ------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------

    task automatic ref_rise(input real now);
        real offset;
        logic decision;
        ref_clk    = 1'b1;
        t_ref_rise = now;
        temperature = temperature + temp_rate;
        if (dn)
            dn = 1'b0;
        else
            up = 1'b1;
        offset = 0.0;
        if (bbpd_sigma > 0.0)
            offset = bbpd_sigma * $dist_normal(noise_seed, 0, 1000) / 1000.0;
        decision = level_at(now, offset);
        early <= #(BBPD_DELAY) decision;
    endtask

    task automatic div_rise(input real now);
        div_clk    = 1'b1;
        t_div_last = now;
        div_rises++;
        if (up)
            up = 1'b0;
        else
            dn = 1'b1;
        if (aligned) begin
            t_div_rise = NEVER;
            t_div_fall = now + PERIOD / 2.0;
        end
        phase_error = now - t_ref_rise;
        if (phase_error > PERIOD / 2.0)
            phase_error = phase_error - PERIOD;
        if (prop_en && (phase_error > error_peak || -phase_error > error_peak))
            error_peak = phase_error < 0.0 ? -phase_error : phase_error;
    endtask

    initial begin
        real t_div_next;
        real t_next;
        int  kind;

        ref_clk     = 1'b0;
        div_clk     = 1'b0;
        early       = 1'b0;
        noise_seed  = seed;
        jitter_seed = seed + 1;

        forever begin
            // next counter step from the present rate
            if (aligned)
                t_div_next = div_clk ? t_div_fall : t_div_rise;
            else if (f_in > 0.0)
                t_div_next = t_last + ((div_clk ? high_count : count_ratio) - position) / f_in;
            else
                t_div_next = NEVER;
            if (t_div_next < t_last)
                t_div_next = t_last;

            kind   = 0;
            t_next = t_ref_next;
            if (t_sample < t_next) begin
                kind   = 1;
                t_next = t_sample;
            end
            if (t_div_next < t_next) begin
                kind   = 2;
                t_next = t_div_next;
            end

            #((t_next > $realtime) ? t_next - $realtime : 0.0);
            position = position + f_in * (t_next - t_last);
            t_last   = t_next;

            case (kind)
                0: begin
                    if (!ref_clk) begin
                        ref_rise(t_next);
                    end else begin
                        ref_clk = 1'b0;
                        // aligned edges are drawn half a cycle ahead
                        if (aligned) begin
                            t_div_rise = t_next + PERIOD / 2.0
                                         + aligned_jitter * $dist_uniform(jitter_seed, -1000, 1000) / 1000.0;
                            if (div_clk && t_div_fall > t_next + PERIOD)
                                t_div_fall = t_next;
                        end
                    end
                    t_ref_next = t_ref_next + PERIOD / 2.0;
                    t_sample   = t_next + CODE_DELAY;
                end
                1: t_sample = NEVER;
                default: begin
                    if (div_clk) begin
                        div_clk  = 1'b0;
                        position = high_count;
                    end else begin
                        div_rise(t_next);
                        position = 0.0;
                    end
                    if (aligned)
                        position = 0.0;
                end
            endcase
            update_rate();
        end
    end

endmodule
