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
    // Corner tables
    // ------------------------------------------------------------------

    // One table a corner, each typed from the schematic runs that it cites.
    // A ring row holds band 0 at fine 0 and band 31 at fine 511, then the
    // mid code (fine 256) of bands 0 to 31, in GHz, as the ring bench prints
    // them (watchlock oscillator, sections 3.1, 3.2 and 4). A DAC row holds
    // I_band at bands 0 and 31 in uA and the fine span over I_band at bands
    // 0 and 31, as the DAC bench prints them (band_min_ua, band_max_ua,
    // fine_span_pct, fine_span_top_pct). A divider row holds
    // the fit 1 / (t0 + 1 / (g0 + g1 code)) of the free-running rate against
    // the leg code (t0 in ns, g in GHz, within 6 MHz of the trim rates), the
    // free-running rate and the window's low and high edges at the trimmed
    // code in GHz, and the reach of /3 above the top as a share of the top
    // (watchlock divider, sections 5 to 7).
    //
    // The fine span between bands 0 and 31 is interpolated linearly in the
    // band code, which is not from a run.
    // The divider's sign-off walk stops at 4.002 and 10.077 GHz, so the cold
    // high and hot low edges come from the same window deck walked on past
    // those points at the same leg code.

    // tt. Ring: ring bench at tt, -40 and 125 C (signoff sim, ring, --corner
    // tt --at temp) and at 25 C (benches/ring.py --corner tt). DAC: DAC bench
    // at tt, -40, 25 and 125 C (benches/dac.py --corner tt --temp). Divider: divider bench at tt,
    // -40 and 125 C, each trimmed at the other end (signoff sim, divider).
    real tt_ring_cold [34] = '{
        2.589, 9.965,
        3.040, 3.238, 3.436, 3.634, 3.831, 4.028, 4.224, 4.420,
        4.615, 4.810, 5.004, 5.198, 5.391, 5.583, 5.775, 5.966,
        6.156, 6.346, 6.535, 6.724, 6.911, 7.097, 7.283, 7.467,
        7.651, 7.834, 8.015, 8.196, 8.375, 8.553, 8.730, 8.906};
    real tt_ring_room [34] = '{
        2.496, 9.748,
        2.959, 3.155, 3.351, 3.546, 3.741, 3.935, 4.129, 4.323,
        4.516, 4.709, 4.900, 5.091, 5.282, 5.471, 5.660, 5.848,
        6.036, 6.222, 6.408, 6.593, 6.776, 6.959, 7.140, 7.320,
        7.499, 7.677, 7.853, 8.028, 8.201, 8.373, 8.544, 8.713};
    real tt_ring_hot [34] = '{
        2.468, 9.851,
        3.084, 3.287, 3.491, 3.694, 3.896, 4.098, 4.299, 4.499,
        4.698, 4.896, 5.093, 5.289, 5.484, 5.677, 5.869, 6.060,
        6.249, 6.436, 6.622, 6.805, 6.987, 7.167, 7.345, 7.521,
        7.694, 7.865, 8.033, 8.199, 8.363, 8.524, 8.690, 8.854};
    real tt_dac_cold [4] = '{72.63, 207.3, 0.3193, 0.2973};
    real tt_dac_room [4] = '{74.33, 210.3, 0.3323, 0.3060};
    real tt_dac_hot [4] = '{82.70, 225.9, 0.4165, 0.3308};
    real tt_divider_cold [7] = '{0.04985, 3.0588, 0.5023, 4.953, 4.758, 13.710, 1.00};
    real tt_divider_hot [7] = '{0.04765, 2.3067, 0.3919, 3.269, 3.177, 8.639, 1.06};

    // ss. Ring: ring bench at ss, -40 and 125 C (signoff sim, ring, --corner
    // ss --at temp). DAC: DAC bench at ss, -40 and 125 C (benches/dac.py
    // --corner ss --temp). Divider: divider bench at ss, -40 and 125 C, each trimmed at the
    // other end (signoff sim, divider).
    real ss_ring_cold [34] = '{
        2.695, 9.812,
        3.141, 3.342, 3.543, 3.743, 3.943, 4.141, 4.339, 4.535,
        4.731, 4.927, 5.120, 5.313, 5.504, 5.695, 5.884, 6.072,
        6.258, 6.443, 6.627, 6.809, 6.990, 7.169, 7.346, 7.522,
        7.697, 7.869, 8.039, 8.208, 8.375, 8.540, 8.703, 8.864};
    real ss_ring_hot [34] = '{
        2.638, 9.292,
        3.225, 3.431, 3.635, 3.838, 4.039, 4.241, 4.439, 4.634,
        4.828, 5.019, 5.208, 5.394, 5.579, 5.761, 5.939, 6.115,
        6.288, 6.459, 6.627, 6.791, 6.952, 7.109, 7.263, 7.413,
        7.561, 7.705, 7.846, 7.985, 8.116, 8.247, 8.383, 8.526};
    real ss_dac_cold [4] = '{60.74, 171.9, 0.3108, 0.2940};
    real ss_dac_hot [4] = '{70.77, 183.1, 0.3915, 0.3311};
    real ss_divider_cold [7] = '{0.06013, 2.3180, 0.3732, 4.636, 4.578, 12.941, 1.00};
    real ss_divider_hot [7] = '{0.05980, 1.8084, 0.3081, 3.400, 3.302, 8.807, 1.06};

    // ff. Ring: ring bench at ff, -40 and 125 C (signoff sim, ring, --corner
    // ff --at temp). DAC: DAC bench at ff, -40 and 125 C (benches/dac.py
    // --corner ff --temp). Divider: divider bench at ff, -40 and 125 C, each trimmed at the
    // other end (signoff sim, divider).
    real ff_ring_cold [34] = '{
        2.620, 10.29,
        3.092, 3.294, 3.496, 3.697, 3.897, 4.098, 4.298, 4.498,
        4.698, 4.898, 5.097, 5.296, 5.493, 5.690, 5.887, 6.084,
        6.280, 6.475, 6.670, 6.865, 7.059, 7.254, 7.448, 7.641,
        7.835, 8.028, 8.218, 8.408, 8.597, 8.786, 8.973, 9.159};
    real ff_ring_hot [34] = '{
        2.493, 10.50,
        3.155, 3.366, 3.576, 3.787, 3.997, 4.207, 4.416, 4.625,
        4.834, 5.041, 5.248, 5.455, 5.660, 5.865, 6.068, 6.271,
        6.473, 6.674, 6.873, 7.072, 7.269, 7.464, 7.658, 7.851,
        8.042, 8.231, 8.419, 8.606, 8.787, 8.969, 9.153, 9.325};
    real ff_dac_cold [4] = '{92.36, 263.8, 0.3282, 0.3015};
    real ff_dac_hot [4] = '{103.9, 288.3, 0.4330, 0.3341};
    real ff_divider_cold [7] = '{0.04526, 3.8823, 0.6552, 5.025, 4.758, 13.976, 1.00};
    real ff_divider_hot [7] = '{0.03839, 2.8387, 0.4764, 3.309, 3.177, 8.639, 1.08};

    // Cold, the first point past the top of the window already reads /4 or
    // /3,4. Hot, /3 holds to about 1.06 times the top (tt, ss) and 1.08 (ff).
    // At 25 C the tt ring runs 1.9 to 3.2 % below the line through its two
    // ends, so tt is interpolated through the 25 C run. The ss and ff rows
    // have no run at 25 C and are taken linear in temperature.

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

    localparam int TT = 0;
    localparam int SS = 1;

    // temperature: 0 for -40 C, 1 for 25 C (tt only), 2 for 125 C
    function automatic real ring_entry(input int k, input int temperature_end);
        case (corner)
            TT:      return temperature_end == 0 ? tt_ring_cold[k] :
                            temperature_end == 1 ? tt_ring_room[k] : tt_ring_hot[k];
            SS:      return temperature_end == 0 ? ss_ring_cold[k] : ss_ring_hot[k];
            default: return temperature_end == 0 ? ff_ring_cold[k] : ff_ring_hot[k];
        endcase
    endfunction

    function automatic real dac_entry(input int k, input int temperature_end);
        case (corner)
            TT:      return temperature_end == 0 ? tt_dac_cold[k] :
                            temperature_end == 1 ? tt_dac_room[k] : tt_dac_hot[k];
            SS:      return temperature_end == 0 ? ss_dac_cold[k] : ss_dac_hot[k];
            default: return temperature_end == 0 ? ff_dac_cold[k] : ff_dac_hot[k];
        endcase
    endfunction

    function automatic real table_entry(input bit dac, input int k, input int temperature_end);
        return dac ? dac_entry(k, temperature_end) : ring_entry(k, temperature_end);
    endfunction

    function automatic real divider_entry(input int k, input bit hot);
        case (corner)
            TT:      return hot ? tt_divider_hot[k] : tt_divider_cold[k];
            SS:      return hot ? ss_divider_hot[k] : ss_divider_cold[k];
            default: return hot ? ff_divider_hot[k] : ff_divider_cold[k];
        endcase
    endfunction

    // ring or DAC entry k, linear in temperature, through 25 C at tt
    function automatic real table_law(input bit dac, input int k, input real celsius);
        real cold, room, hot;
        cold = table_entry(dac, k, 0);
        hot  = table_entry(dac, k, 2);
        if (corner != TT)
            return share(cold, hot, celsius);
        room = table_entry(dac, k, 1);
        if (celsius <= 25.0)
            return cold + (room - cold) * (celsius + 40.0) / 65.0;
        return room + (hot - room) * (celsius - 25.0) / 100.0;
    endfunction

    function automatic real band_law(input int code, input int fine_code, input real celsius);
        real first, last, span;
        first = table_law(1, 0, celsius);
        last  = table_law(1, 1, celsius);
        span  = table_law(1, 2, celsius) + (table_law(1, 3, celsius) - table_law(1, 2, celsius)) * code / 31.0;
        return (first + (last - first) * code / 31.0) / first * (1.0 + span * fine_code / 512.0);
    endfunction

    // The last rate worked out, kept with its inputs: the loop asks again at
    // every detector edge with the same codes, and the law costs some
    // twenty table reads, logarithms and powers.
    int  kept_corner  = -1;
    int  kept_code    = -1;
    int  kept_fine    = -1;
    real kept_celsius = 0.0;
    real kept_ghz     = 0.0;

    function automatic real ring_ghz(input int code, input int fine_code, input real celsius);
        real low, high, mid, gamma;
        if (corner == kept_corner && code == kept_code && fine_code == kept_fine
            && celsius == kept_celsius)
            return kept_ghz;
        low   = table_law(0, 0, celsius);
        high  = table_law(0, 1, celsius);
        mid   = table_law(0, 2 + code, celsius);
        gamma = $ln(high / low) / $ln(band_law(31, 511, celsius));
        kept_ghz     = mid * $pow(band_law(code, fine_code, celsius) / band_law(code, 256, celsius), gamma);
        kept_corner  = corner;
        kept_code    = code;
        kept_fine    = fine_code;
        kept_celsius = celsius;
        return kept_ghz;
    endfunction

    function automatic real share(input real a, input real b, input real celsius);
        return a + (b - a) * (celsius + 40.0) / 165.0;
    endfunction

    function automatic real free_end(input int code, input bit hot);
        return 1.0 / (divider_entry(0, hot) + 1.0 / (divider_entry(1, hot) + divider_entry(2, hot) * code));
    endfunction

    function automatic real free_ghz(input int code, input real celsius);
        return free_scale * $exp(share($ln(free_end(code, 0)), $ln(free_end(code, 1)), celsius));
    endfunction

    // window edge k (4 low, 5 high) as a share of the free-running rate
    function automatic real edge_share(input int k, input real celsius);
        return share(divider_entry(k, 0) / divider_entry(3, 0), divider_entry(k, 1) / divider_entry(3, 1), celsius);
    endfunction

    function automatic int divider_ratio(input real ghz, input int code, input real celsius);
        real free, low, high;
        free = free_ghz(code, celsius);
        low  = free * edge_share(4, celsius);
        high = free * edge_share(5, celsius);
        if (ghz < low)
            return 1;
        if (ghz <= high)
            return 2;
        if (ghz <= high * share(divider_entry(6, 0), divider_entry(6, 1), celsius))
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
