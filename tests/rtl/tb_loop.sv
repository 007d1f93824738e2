// ---------------------------------------------------------------------------
// tb_loop.sv    logic closed around the model of the analog part
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module tb_loop;

    localparam int WINDOW = 128;

    localparam int IDLE      = 0;
    localparam int WAIT      = 1;
    localparam int CALIBRATE = 2;
    localparam int SEARCH    = 3;
    localparam int TRIM      = 4;
    localparam int TRACK     = 5;
    localparam int HALT      = 6;

    localparam logic [2:0] ADDR_CTRL     = 3'd0;
    localparam logic [2:0] ADDR_LEG      = 3'd2;
    localparam logic [2:0] ADDR_BAND     = 3'd3;
    localparam logic [2:0] ADDR_FINE_LO  = 3'd4;
    localparam logic [2:0] ADDR_FINE_HI  = 3'd5;
    localparam logic [2:0] ADDR_LOCK_CFG = 3'd7;

    localparam logic [7:0] ENABLE    = 8'h01;
    localparam logic [7:0] PRESET    = 8'h04;
    localparam logic [7:0] BOOST_OFF = 8'h60;

    localparam int TT = 0;
    localparam int SS = 1;
    localparam int FF = 2;

    // Ramp of the specification, -40 to 125 C in 100 us, run for 10 us each
    // way at the same slope. The compensated ring drifts 1.5 times the 4 %
    // target of D over the range.
    localparam real RAMP_PER_CYCLE = 165.0 / 40000.0;
    localparam int  RAMP_CYCLES    = 4000;
    localparam real RAMP_DRIFT     = 1.5 * 0.04 / 165.0;

    // ------------------------------------------------------------------
    // Logic and model
    // ------------------------------------------------------------------

    logic        ref_clk, div_clk, early;
    logic        rst_n     = 1'b1;
    logic [2:0]  reg_addr  = '0;
    logic [7:0]  reg_wdata = '0;
    logic        reg_we    = 1'b0;
    logic [7:0]  reg_rdata;
    logic [4:0]  band;
    logic [4:0]  fine_bin;
    logic [14:0] fine_unit;
    logic [3:0]  leg;
    logic        m7, m9, osc_en, hold, prop_en, lock, lost, cal_fail, search_fail;

    watchlock_logic dut (.*);

    analog_model model (
        .band, .fine_bin, .fine_unit, .leg, .m7, .m9, .osc_en, .hold, .prop_en,
        .ref_clk, .div_clk, .early
    );

    int  state;
    int  fine;

    assign state = int'(dut.sequencer.state_code);
    assign fine  = int'(fine_bin) + 32 * $countones(fine_unit);

    // ------------------------------------------------------------------
    // Tally
    // ------------------------------------------------------------------

    string case_name = "";
    int    passed    = 0;
    int    failed    = 0;
    int    case_failed;
    string misses [$];

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            case_failed++;
            misses.push_back({case_name, ": ", name});
            $display("FAIL  %s: %s at %0.1f ns", case_name, name, $realtime / 1000.0);
        end
    endtask

    task automatic note(input string text);
        $display("note  %s: %s", case_name, text);
    endtask

    // ------------------------------------------------------------------
    // Rules watched on every cycle
    // ------------------------------------------------------------------

    int cycle = 0;
    int both_ratios, hold_faults, enable_faults, prop_faults, prop_edges, capture_faults;
    int release_faults;
    int ratio_swaps;
    logic [1:0] last_ratio_lines = 2'b00;
    int entered [7];
    int last_count = -1;
    int counts_seen;
    int counts_off;
    logic early_at_fall;

    always @(posedge ref_clk) begin
        cycle++;
        if (dut.counter.window_end) begin
            last_count = int'(dut.counter.window_count);
            counts_seen++;
            if (last_count != WINDOW)
                counts_off++;
        end
    end

    always @(posedge ref_clk) begin
        #1;
        if (rst_n && dut.reset_n) begin
            if (m7 && m9)
                both_ratios++;
            if (({m7, m9} ^ last_ratio_lines) == 2'b11)
                ratio_swaps++;
            if (hold && (osc_en || m7 || m9))
                hold_faults++;
            if (osc_en !== (state == SEARCH || state == TRIM || state == TRACK) ||
                hold !== (state == CALIBRATE))
                enable_faults++;
        end
    end

    always @(negedge ref_clk) begin
        early_at_fall = early;
        #1;
        if (rst_n && dut.reset_n) begin
            if (prop_en !== (state == TRACK))
                prop_faults++;
            if (dut.early_fall !== early_at_fall)
                capture_faults++;
        end
    end

    always @(posedge ref_clk) begin
        #2;
        last_ratio_lines = {m7, m9};
    end

    always @(prop_en)
        if (rst_n && ref_clk !== 1'b0)
            prop_edges++;

    always @(posedge dut.reset_n)
        if (ref_clk !== 1'b1)
            release_faults++;

    // ------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
        #3;
    endtask

    task automatic write(input logic [2:0] addr, input logic [7:0] data);
        @(negedge ref_clk);
        #100;
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        #100;
        reg_we    = 1'b0;
    endtask

    function automatic logic [7:0] ratio_bits(input int n);
        return (n == 14) ? 8'h08 : (n == 18) ? 8'h10 : 8'h00;
    endfunction

    // Waits for a state, or for lock with target -1, for at most limit cycles.
    task automatic wait_for(input int target, input int limit, output bit reached);
        reached = 1'b0;
        for (int k = 0; k < limit; k++) begin
            if ((target < 0 && lock) || (target >= 0 && state == target)) begin
                reached = 1'b1;
                return;
            end
            cycles(1);
        end
    endtask

    task automatic settle_model(input int corner, input real celsius);
        model.corner           = corner;
        model.temperature      = celsius;
        model.temp_rate        = 0.0;
        model.ring_scale       = 1.0;
        model.free_scale       = 1.0;
        model.beta             = 0.12;
        model.force_ratio      = 0;
        model.aligned          = 0;
        model.bbpd_sigma       = 1.0;
        model.ring_compensated = 0;
        model.ring_drift       = 0.0;
    endtask

    task automatic clear_watch();
        both_ratios    = 0;
        hold_faults    = 0;
        enable_faults  = 0;
        prop_faults    = 0;
        prop_edges     = 0;
        capture_faults = 0;
        release_faults = 0;
        ratio_swaps    = 0;
        model.slips    = 0;
        model.both_ratios = 0;
        for (int s = 0; s < 7; s++)
            entered[s] = -1;
    endtask

    // Reset is asserted and released away from the clock edges.
    task automatic begin_case(input string name, input int corner, input real celsius);
        case_name   = name;
        case_failed = 0;
        settle_model(corner, celsius);
        @(posedge ref_clk);
        #700;
        rst_n = 1'b0;
        #5000;
        rst_n = 1'b1;
        cycles(2);
        clear_watch();
        $display("case  %s", name);
    endtask

    task automatic end_case();
        check("m7 and m9 never both high", both_ratios == 0 && model.both_ratios == 0);
        check("m7 and m9 never swap on one edge", ratio_swaps == 0);
        check("hold only with the ring stopped and /8", hold_faults == 0);
        check("osc_en and hold follow the state", enable_faults == 0);
        check("prop_en high exactly in tracking", prop_faults == 0);
        check("prop_en moves on falling edges only", prop_edges == 0);
        check("early taken on the falling edge", capture_faults == 0);
        $display("done  %s: %0d failed, %0d cycles", case_name, case_failed, cycle);
    endtask

    // ------------------------------------------------------------------
    // Expected outcomes from the model
    // ------------------------------------------------------------------

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real calibration_count(input int code);
        return model.free_at(code) * 1.0e9 * WINDOW * 2.5e-9 / 8.0;
    endfunction

    // The leg codes that calibration may keep. Where the two codes around
    // the target lie within a count of the same distance, either is allowed.
    task automatic expected_legs(input int target, output int lowest, output int highest);
        lowest  = 15;
        highest = 15;
        for (int code = 0; code < 16; code++) begin
            if (calibration_count(code) >= target) begin
                lowest  = (code == 0) ? 0 : code - 1;
                highest = code;
                if (code > 0 && (calibration_count(code) - target) - (target - calibration_count(code - 1)) > 1.0)
                    highest = code - 1;
                if (code > 0 && (target - calibration_count(code - 1)) - (calibration_count(code) - target) > 1.0)
                    lowest = code;
                return;
            end
        end
    endtask

    function automatic real target_ghz(input int n);
        return 0.4 * n;
    endfunction

    // fine code that puts band code on the given frequency
    function automatic int fine_for(input int code, input real ghz);
        for (int f = 0; f < 512; f++)
            if (model.ring_at(code, f) >= ghz)
                return f;
        return 511;
    endfunction

    function automatic int band_for(input real ghz);
        int best = 0;
        for (int b = 0; b < 32; b++)
            if (magnitude(model.ring_at(b, 256) - ghz) < magnitude(model.ring_at(best, 256) - ghz))
                best = b;
        return best;
    endfunction

    // ------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------

    real trim_ghz;
    int  search_band;
    int  cal_leg;
    int  previous_state = -1;

    // state entries and the codes that each step leaves
    always @(posedge ref_clk) begin
        #2;
        if (state != previous_state)
            entered[state] = cycle;
        if (state == TRACK && previous_state == TRIM)
            trim_ghz = model.ring_at(band, fine);
        if (state == TRIM && previous_state == SEARCH)
            search_band = band;
        if (state == SEARCH && previous_state == CALIBRATE)
            cal_leg = leg;
        previous_state = state;
    end

    // Cold start to lock through every step, with the checks of each step.
    task automatic cold_start(input int n, input bit full);
        int start;
        write(ADDR_CTRL, ENABLE | ratio_bits(n));
        start = cycle;
        calibrate(start);
        acquire(n, start, full);
    endtask

    // Bias wait and leg calibration, from wherever the sequence stands.
    task automatic calibrate(input int start);
        bit reached;
        int lowest, highest;

        expected_legs(int'(dut.cal_target_reg), lowest, highest);
        wait_for(CALIBRATE, 3400, reached);
        check("calibration starts", reached);
        check("bias wait of 3200 cycles", entered[CALIBRATE] - entered[WAIT] == 3200);
        wait_for(SEARCH, 16 * 2 * WINDOW + 200, reached);
        check("calibration ends in band search", reached);
        check($sformatf("leg code %0d kept, model says %0d%s", cal_leg, highest,
                        lowest < highest ? $sformatf(" or %0d", lowest) : ""),
              cal_leg >= lowest && cal_leg <= highest);
    endtask

    // Band search to lock, with the checks of each step.
    task automatic acquire(input int n, input int start, input bit full);
        bit  reached;
        real target;

        target = target_ghz(n);
        wait_for(TRIM, 34 * WINDOW, reached);
        check("band search finds a crossing", reached);
        if (!reached)
            return;
        check($sformatf("band %0d is the nearest at mid code", search_band),
              magnitude(model.ring_at(search_band, 256) - target) <=
              magnitude(model.ring_at(search_band + 1, 256) - target) + 0.01 * target &&
              (search_band == 0 ||
               magnitude(model.ring_at(search_band, 256) - target) <=
               magnitude(model.ring_at(search_band - 1, 256) - target) + 0.01 * target));
        wait_for(TRACK, 70 * WINDOW, reached);
        check("count trim ends in tracking", reached);
        if (!reached)
            return;
        check($sformatf("trim leaves %0.3f %%", 100.0 * (trim_ghz / target - 1.0)),
              magnitude(trim_ghz / target - 1.0) < 0.004);
        wait_for(-1, 20 * WINDOW, reached);
        check("lock", reached);
        note($sformatf("leg %0d, band %0d, trim %+0.3f %%, fine %0d, lock after %0d cycles",
                       cal_leg, search_band, 100.0 * (trim_ghz / target - 1.0), fine, cycle - start));
        if (!reached || !full)
            return;
        model.error_peak = 0.0;
        counts_off = 0;
        cycles(8 * WINDOW);
        check("lock holds for eight windows", lock && !lost && last_count == WINDOW);
        check($sformatf("eight windows at exactly W (%0d off)", counts_off), counts_off == 0);
        check("no slip", model.slips == 0);
        check($sformatf("phase error %0.1f ps under 50 ps in lock", model.error_peak), model.error_peak < 50.0);
        note($sformatf("peak phase error %0.1f ps over eight locked windows", model.error_peak));
    endtask

    // Preset tracking from the register block.
    task automatic preset_start(input int n, input int code, input int fine_code, input int leg_code,
                                input logic [7:0] extra);
        write(ADDR_BAND, 8'(code));
        write(ADDR_LEG, 8'(leg_code));
        write(ADDR_FINE_LO, fine_code[7:0]);
        write(ADDR_FINE_HI, {7'd0, fine_code[8]});
        write(ADDR_CTRL, ENABLE | PRESET | ratio_bits(n) | extra);
    endtask

    function automatic int model_leg();
        int best = 0;
        real target;
        target = real'(dut.cal_target_reg);
        for (int code = 0; code < 16; code++)
            if (magnitude(calibration_count(code) - target) < magnitude(calibration_count(best) - target))
                best = code;
        return best;
    endfunction

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    task automatic cold_starts();
        int  corners [3] = '{TT, SS, FF};
        real temps   [3] = '{25.0, 125.0, -40.0};
        int  ratios  [3] = '{14, 16, 18};
        string names [3] = '{"tt", "ss", "ff"};
        for (int c = 0; c < 3; c++)
            for (int r = 0; r < 3; r++) begin
                begin_case($sformatf("cold start %s N = %0d", names[c], ratios[r]), corners[c], temps[c]);
                cold_start(ratios[r], 1'b1);
                end_case();
            end
    endtask

    task automatic calibration_failures();
        bit reached;

        begin_case("divider below CAL_TARGET at code 15", TT, 25.0);
        model.free_scale = 0.4;
        write(ADDR_CTRL, ENABLE | ratio_bits(16));
        wait_for(HALT, 3200 + 34 * WINDOW, reached);
        check("calibration stops", reached);
        check("cal_fail", cal_fail === 1'b1);
        check("leg code saturates at 15", leg === 4'd15);
        cycles(4 * WINDOW);
        check("no band search or tracking", entered[SEARCH] < 0 && entered[TRACK] < 0 && !osc_en && !lock);
        check("leg code still 15", leg === 4'd15 && state == HALT);
        end_case();

        begin_case("divider above CAL_TARGET at code 0", TT, 25.0);
        model.free_scale = 1.7;
        write(ADDR_CTRL, ENABLE | ratio_bits(16));
        wait_for(HALT, 3200 + 4 * WINDOW, reached);
        check("calibration stops", reached);
        check("cal_fail", cal_fail === 1'b1);
        check("leg code stays at 0", leg === 4'd0);
        cycles(4 * WINDOW);
        check("no band search or tracking", entered[SEARCH] < 0 && entered[TRACK] < 0 && !osc_en && !lock);
        end_case();
    endtask

    // Trimmed cold and searched hot, the divider bench's worst window, so
    // the top bands divide by 3.
    task automatic hot_ring(input string name, input int n, input int start, input bit fails);
        bit reached;
        begin_case(name, FF, -40.0);
        if (start >= 0)
            write(ADDR_LOCK_CFG, {5'(start), 3'b000});
        write(ADDR_CTRL, ENABLE | ratio_bits(n));
        wait_for(SEARCH, 3200 + 34 * WINDOW, reached);
        model.temperature = 125.0;
        cycles(2);
        check("band 31 divides by 3 at mid code", model.ratio_at(model.ring_at(31, 256)) == 3);
        if (fails) begin
            wait_for(HALT, 4 * WINDOW, reached);
            check("search_fail on a first band far too slow", reached && search_fail && !cal_fail);
            note($sformatf("band 31 read %0d counts", last_count));
            cycles(4 * WINDOW);
            check("no tracking", entered[TRACK] < 0 && !osc_en && !lock);
        end else begin
            wait_for(-1, 34 * WINDOW + 70 * WINDOW + 20 * WINDOW, reached);
            check("lock", reached && !search_fail);
            check($sformatf("band %0d is divided by 2", band), model.ratio_now == 2);
            note($sformatf("locked on band %0d, fine %0d", band, fine));
            cycles(4 * WINDOW);
            check("lock holds", lock && !lost && model.slips == 0);
        end
        end_case();
    endtask

    task automatic no_crossing();
        bit reached;

        // Band 0 is put 10 % over 5.6 GHz from the ring table itself. The case
        // runs at N = 14, where the divide-by-3 region above the window also
        // reads fast, so every band reads fast down to band 0.
        begin_case("ring fast down to band 0", TT, 25.0);
        model.ring_scale = 1.1 * 5.6 / model.ring_ghz(0, 256, 25.0);
        write(ADDR_LOCK_CFG, {5'd8, 3'b000});
        write(ADDR_CTRL, ENABLE | ratio_bits(14));
        wait_for(HALT, 3200 + 40 * WINDOW, reached);
        check("search_fail at band 0", reached && search_fail && band == 0);
        cycles(4 * WINDOW);
        check("no tracking", entered[TRACK] < 0 && !osc_en && !lock && !prop_en);
        end_case();

        // At N = 18 the same fast ring reads slow where a band falls in the
        // divide-by-3 region, a false crossing that the band-step check
        // must reject.
        begin_case("ring fast at N = 18, false crossing", TT, 25.0);
        model.ring_scale = 1.1 * 7.2 / model.ring_ghz(0, 256, 25.0);
        write(ADDR_LOCK_CFG, {5'd8, 3'b000});
        write(ADDR_CTRL, ENABLE | ratio_bits(18));
        wait_for(HALT, 3200 + 40 * WINDOW, reached);
        check("search_fail", reached && search_fail);
        cycles(4 * WINDOW);
        check("no tracking", entered[TRACK] < 0 && !osc_en && !lock && !prop_en);
        end_case();

        begin_case("ring slow from the first band", TT, 25.0);
        model.ring_scale = 0.5;
        write(ADDR_CTRL, ENABLE | ratio_bits(18));
        wait_for(HALT, 3200 + 40 * WINDOW, reached);
        check("search_fail on the first band", reached && search_fail && band == 27);
        cycles(4 * WINDOW);
        check("no tracking", entered[TRACK] < 0 && !osc_en && !lock && !prop_en);
        end_case();
    endtask

    // The ring is moved 4.5 % fast as the trim starts. At N = 14 and the
    // lowest beta the proportional path alone would hold more than the
    // 1.07 ns high time of div_clk.
    task automatic start_off();
        bit  reached;
        real target;
        int  code, chosen_leg;

        target = target_ghz(14);
        begin_case("start 4.5 % fast, count trim", TT, 25.0);
        model.beta = 0.095;
        write(ADDR_CTRL, ENABLE | ratio_bits(14));
        wait_for(TRIM, 3200 + 70 * WINDOW, reached);
        code = band;
        chosen_leg = leg;
        model.ring_scale = 1.045 * target / model.ring_at(code, 256);
        wait_for(TRACK, 70 * WINDOW, reached);
        check("trim ends in tracking", reached);
        check($sformatf("trim leaves %0.3f %%", 100.0 * (trim_ghz / target - 1.0)),
              magnitude(trim_ghz / target - 1.0) < 0.004);
        note($sformatf("trim from +4.5 %% to %+0.3f %%, fine 256 to %0d", 100.0 * (trim_ghz / target - 1.0), fine));
        wait_for(-1, 20 * WINDOW, reached);
        check("lock", reached);
        model.error_peak = 0.0;
        cycles(8 * WINDOW);
        check("no slip and no LOST", model.slips == 0 && !lost && lock);
        note($sformatf("peak phase error %0.1f ps over eight locked windows", model.error_peak));
        end_case();

        begin_case("start 4.5 % fast, no trim", TT, 25.0);
        model.beta = 0.095;
        model.ring_scale = 1.045 * target / model.ring_at(code, 256);
        preset_start(14, code, 256, chosen_leg, 8'h00);
        cycles(2 * WINDOW);
        model.error_peak = 0.0;
        counts_off = 0;
        cycles(40 * WINDOW);
        check($sformatf("without the trim the held error %0.0f ps passes the 1071 ps high time (%0d windows off W, %0d slips)",
                        model.error_peak, counts_off, model.slips), model.error_peak > 1071.0);
        check("no lock", !lock);
        note($sformatf("peak phase error %0.0f ps, %0d windows off W, %0d slips",
                       model.error_peak, counts_off, model.slips));
        end_case();
    endtask

    // A preset 2.9 % slow with the boost off: the proportional path holds
    // about 600 ps and every decision is late.
    task automatic static_error();
        int  code, slow, good;
        real target;

        begin_case("static 600 ps error", TT, 25.0);
        target = target_ghz(18);
        code = band_for(target);
        slow = fine_for(code, target * (1.0 - 600.0 / 2500.0 * 0.12));
        preset_start(18, code, slow, model_leg(), BOOST_OFF);
        cycles(4 * WINDOW);
        good = 0;
        for (int k = 0; k < 12; k++) begin
            cycles(WINDOW);
            if (last_count == WINDOW)
                good++;
            check($sformatf("lock stays low, window %0d", k), !lock && !lost);
        end
        check($sformatf("frequency held, %0d of 12 windows at W", good), good == 12);
        check($sformatf("error %0.0f ps held by the proportional path", model.phase_error),
              model.phase_error > 450.0 && model.phase_error < 750.0);
        note($sformatf("held error %0.0f ps, %0d of 12 windows at W, lock low", model.phase_error, good));
        end_case();
    endtask

    task automatic temperature_ramp();
        int   lock_drops;
        int   run, longest, lowest;
        logic last;
        begin_case("compensated ramp, -40 C up and back, ss N = 18", SS, -40.0);
        cold_start(18, 1'b0);
        model.ring_compensated = 1;
        model.ring_temp        = model.temperature;
        model.ring_drift       = RAMP_DRIFT;
        model.error_peak       = 0.0;
        model.slips            = 0;
        lock_drops = 0;
        run = 0;
        longest = 0;
        last = early;
        for (int k = 0; k < 2 * RAMP_CYCLES; k++) begin
            model.temp_rate = (k < RAMP_CYCLES) ? RAMP_PER_CYCLE : -RAMP_PER_CYCLE;
            cycles(1);
            if (!lock)
                lock_drops++;
            run = (early == last) ? run + 1 : 1;
            last = early;
            if (run > longest)
                longest = run;
        end
        model.temp_rate = 0.0;
        note($sformatf("peak phase error %0.1f ps, longest run of equal decisions %0d", model.error_peak, longest));
        check("no LOST through the ramp", !lost);
        check("lock held through the ramp", lock_drops == 0);
        check("no slip", model.slips == 0);
        check($sformatf("phase error %0.1f ps under 50 ps", model.error_peak), model.error_peak < 50.0);

        // forced slip
        case_name = "forced slip";
        model.force_ratio = 3;
        cycles(16);
        model.force_ratio = 0;
        lowest = WINDOW;
        for (int k = 0; k < 2 * WINDOW + 2; k++) begin
            cycles(1);
            if (last_count < lowest)
                lowest = last_count;
        end
        check("LOST after a slipped cycle", lost && !lock);
        note($sformatf("divide by 3 for 16 cycles, window read %0d", lowest));
        cycles(8 * WINDOW);
        check("lock returns, LOST stays set", lock && lost);
        end_case();
    endtask

    // Locked high in the fine range, then the ring falls until fine 511
    // runs 1 % slow: the accumulator pins at 511 while the proportional
    // path still holds about 200 ps.
    task automatic end_code();
        bit  reached;
        int  code, top;
        real target;

        begin_case("fine end code held a window", TT, 25.0);
        target = target_ghz(16);
        code = 0;
        top  = 0;
        for (int b = 0; b < 32; b++)
            if (fine_for(b, target) < 500 && fine_for(b, target) > top) begin
                code = b;
                top  = fine_for(b, target);
            end
        preset_start(16, code, top, model_leg(), 8'h00);
        wait_for(-1, 20 * WINDOW, reached);
        check($sformatf("lock at band %0d, fine %0d", code, top), reached);
        model.ring_scale = 0.99 * target / model.ring_at(code, 511);
        model.slips = 0;
        counts_off = 0;
        for (int k = 0; k < 60 * WINDOW && !lost; k++)
            cycles(1);
        check("LOST on the end code", lost && fine == 511);
        check("every window still at W", counts_off == 0 && model.slips == 0);
        end_case();
    endtask

    task automatic aligned_edges();
        int off;
        begin_case("div_clk on ref_clk, +-20 ps jitter", TT, 25.0);
        preset_start(16, band_for(6.4), 256, model_leg(), 8'h00);
        model.aligned = 1;
        cycles(2 * WINDOW);
        counts_seen = 0;
        counts_off  = 0;
        cycles(64 * WINDOW);
        check($sformatf("every window reads 128 (%0d of %0d off)", counts_off, counts_seen),
              counts_seen == 64 && counts_off == 0);
        check("lock and no LOST", lock && !lost);
        end_case();
    endtask

    // Reset in the middle of each state, then a start from the beginning.
    task automatic reset_in(input string name, input int target, input bit locked, input real scale);
        bit reached;
        int limit;
        begin_case({"reset in ", name}, TT, 25.0);
        model.free_scale = scale;
        if (target != IDLE)
            write(ADDR_CTRL, ENABLE | ratio_bits(16));
        limit = 40000;
        if (locked)
            wait_for(-1, limit, reached);
        else
            wait_for(target, limit, reached);
        check({"reached ", name}, reached);
        cycles(37 + cycle % 53);
        #(377 + (cycle % 7) * 211);
        rst_n = 1'b0;
        #1;
        check("outputs cleared at once", {osc_en, hold, prop_en, lock, lost, cal_fail, search_fail} === 7'd0 &&
              {m7, m9} === 2'b00 && band === 5'd0 && leg === 4'd0 && fine === 0);
        check("state idle in reset", state == IDLE);
        #(4000 + (cycle % 5) * 97);
        rst_n = 1'b1;
        cycles(3);
        check("release on a rising edge", release_faults == 0);
        check("idle after release", state == IDLE && !osc_en && !hold && !prop_en);
        model.free_scale = 1.0;
        clear_watch();
        cold_start(16, 1'b0);
        end_case();
    endtask

    task automatic resets();
        reset_in("idle", IDLE, 1'b0, 1.0);
        reset_in("bias wait", WAIT, 1'b0, 1.0);
        reset_in("calibration", CALIBRATE, 1'b0, 1.0);
        reset_in("band search", SEARCH, 1'b0, 1.0);
        reset_in("count trim", TRIM, 1'b0, 1.0);
        reset_in("tracking", TRACK, 1'b0, 1.0);
        reset_in("lock", TRACK, 1'b1, 1.0);
        reset_in("halt", HALT, 1'b0, 0.4);
    endtask

    // ------------------------------------------------------------------
    // Ratio changes
    // ------------------------------------------------------------------

    function automatic logic [1:0] ratio_lines(input int n);
        return (n == 14) ? 2'b10 : (n == 18) ? 2'b01 : 2'b00;
    endfunction

    // The ratio is written windows after the sequence reaches a state, or
    // after lock with target -1. From band search on, the write must start
    // the search again from B_START with the calibrated leg code; before
    // it, the sequence goes on unchanged.
    task automatic ratio_change(input int from, input int to, input int target, input int windows,
                                input string where);
        bit reached;
        int written, kept_leg, start;
        bit restarts;

        begin_case($sformatf("ratio %0d to %0d %s", from, to, where), TT, 25.0);
        restarts = target < 0 || target == SEARCH || target == TRIM || target == TRACK;
        if (target < 0) begin
            cold_start(from, 1'b0);
        end else begin
            write(ADDR_CTRL, ENABLE | ratio_bits(from));
            wait_for(target, 3200 + 34 * WINDOW, reached);
            check("state reached", reached);
        end
        cycles(windows * WINDOW + 37);
        check("still in the state before the write", target < 0 ? lock : state == target);
        kept_leg = leg;
        note($sformatf("write at band %0d, fine %0d, state %0d", band, fine, state));
        write(ADDR_CTRL, ENABLE | ratio_bits(to));
        written = cycle;
        start = cycle;
        cycles(2);
        if (restarts) begin
            check("band search again from B_START",
                  state == SEARCH && band == dut.band_start_reg && fine == 256);
            check("steering off, lock and LOST clear", !prop_en && !lock && !lost && osc_en);
            cycles(WINDOW);
            check("no new bias wait or calibration",
                  entered[WAIT] < written && entered[CALIBRATE] < written && leg == kept_leg);
            acquire(to, start, 1'b1);
            check("leg code kept", leg == kept_leg);
        end else begin
            check("sequence goes on", state == target);
            calibrate(start);
            acquire(to, start, 1'b1);
        end
        check("ratio lines of the new N", {m7, m9} === ratio_lines(to));
        end_case();
    endtask

    // A search that failed at one ratio is tried again at the new one, while
    // a failed calibration stays failed.
    task automatic ratio_after_halt();
        bit reached;
        int start;

        begin_case("ratio 18 to 14 after SEARCH_FAIL", TT, 25.0);
        write(ADDR_LOCK_CFG, {5'd14, 3'b000});
        write(ADDR_CTRL, ENABLE | ratio_bits(18));
        wait_for(HALT, 3200 + 40 * WINDOW, reached);
        check("band 14 reads too slow at N = 18", reached && search_fail && !cal_fail);
        cycles(2 * WINDOW);
        write(ADDR_CTRL, ENABLE | ratio_bits(14));
        start = cycle;
        cycles(2);
        check("band search again, SEARCH_FAIL clear", state == SEARCH && band == 14 && !search_fail);
        acquire(14, start, 1'b1);
        end_case();

        begin_case("ratio 16 to 18 after CAL_FAIL", TT, 25.0);
        model.free_scale = 0.4;
        write(ADDR_CTRL, ENABLE | ratio_bits(16));
        wait_for(HALT, 3200 + 34 * WINDOW, reached);
        check("calibration fails", reached && cal_fail);
        write(ADDR_CTRL, ENABLE | ratio_bits(18));
        cycles(4 * WINDOW);
        check("halt and CAL_FAIL held", state == HALT && cal_fail && !osc_en && !prop_en);
        check("no band search", entered[SEARCH] < 0 && entered[TRACK] < 0);
        end_case();
    endtask

    // A preset loop reloads the codes held in the registers, which were
    // written for the new ratio while it tracked at the old one.
    task automatic ratio_in_preset();
        bit  reached;
        int  code, code_new, fine_new, start;

        begin_case("ratio 18 to 16 in preset tracking", TT, 25.0);
        code = band_for(target_ghz(18));
        preset_start(18, code, fine_for(code, target_ghz(18)), model_leg(), 8'h00);
        wait_for(-1, 20 * WINDOW, reached);
        check("preset lock at N = 18", reached);
        code_new = band_for(target_ghz(16));
        fine_new = fine_for(code_new, target_ghz(16));
        write(ADDR_BAND, 8'(code_new));
        write(ADDR_FINE_LO, fine_new[7:0]);
        write(ADDR_FINE_HI, {7'd0, fine_new[8]});
        cycles(WINDOW);
        check("register writes alone leave the loop alone", lock && band == code);
        write(ADDR_CTRL, ENABLE | PRESET | ratio_bits(16));
        start = cycle;
        cycles(3);
        check($sformatf("band %0d and fine %0d reloaded (fine %0d)", code_new, fine_new, fine),
              state == TRACK && band == code_new && (fine - fine_new <= 1 && fine_new - fine <= 1));
        check("lock clear", !lock && !lost);
        wait_for(-1, 20 * WINDOW, reached);
        check("lock at N = 16", reached);
        note($sformatf("band %0d, fine %0d, lock after %0d cycles", band, fine, cycle - start));
        counts_off = 0;
        model.slips = 0;
        cycles(8 * WINDOW);
        check($sformatf("eight windows at exactly W (%0d off), no slip", counts_off),
              lock && !lost && counts_off == 0 && model.slips == 0);
        check("ratio lines of the new N", {m7, m9} === ratio_lines(16));
        end_case();
    endtask

    task automatic ratio_changes();
        ratio_change(18, 14, -1, 2, "in lock");
        ratio_change(14, 18, -1, 2, "in lock");
        ratio_change(18, 16, -1, 2, "in lock");
        ratio_change(18, 14, SEARCH, 4, "in band search");
        ratio_change(14, 18, SEARCH, 9, "in band search");
        ratio_change(18, 16, SEARCH, 4, "in band search");
        ratio_change(18, 14, WAIT, 10, "in the bias wait");
        ratio_change(14, 18, CALIBRATE, 3, "in calibration");
        ratio_change(18, 16, TRIM, 2, "in count trim");
        ratio_after_halt();
        ratio_in_preset();
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    // +group=NAME runs one group of cases while a case is being worked on.
    string group = "all";

    function automatic bit chosen(input string name);
        return group == "all" || group == name;
    endfunction

    initial begin
        void'($value$plusargs("group=%s", group));
        if (chosen("cold"))
            cold_starts();
        if (chosen("calibration"))
            calibration_failures();
        if (chosen("hot")) begin
            hot_ring("hot ring, /3 above B_START, N = 18", 18, -1, 1'b0);
            hot_ring("hot ring, search from band 31, N = 18", 18, 31, 1'b1);
            hot_ring("hot ring, search from band 31, N = 14", 14, 31, 1'b0);
        end
        if (chosen("crossing"))
            no_crossing();
        if (chosen("trim"))
            start_off();
        if (chosen("static"))
            static_error();
        if (chosen("ramp"))
            temperature_ramp();
        if (chosen("end"))
            end_code();
        if (chosen("aligned"))
            aligned_edges();
        if (chosen("reset"))
            resets();
        if (chosen("ratio"))
            ratio_changes();

        foreach (misses[k])
            $display("MISS  %s", misses[k]);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
