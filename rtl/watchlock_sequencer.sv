// ---------------------------------------------------------------------------
// watchlock_sequencer.sv    start-up, calibration, band search and lock
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module watchlock_sequencer #(
    parameter logic       START_TRACK = 1'b0,
    parameter logic [1:0] RESET_RATIO = 2'd0,
    parameter logic [4:0] RESET_BAND  = 5'd0,
    parameter logic [8:0] RESET_FINE  = 9'd0,
    parameter logic [3:0] RESET_LEG   = 4'd0
) (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        restart,
    input  logic        preset,
    input  logic [1:0]  ratio,
    input  logic [7:0]  cal_target,
    input  logic [4:0]  band_start,
    input  logic [4:0]  preset_band,
    input  logic [8:0]  preset_fine,
    input  logic [3:0]  preset_leg,
    input  logic        window_end,
    input  logic [8:0]  window_count,
    input  logic [8:0]  fine,
    input  logic [5:0]  run_length,
    output logic        window_restart,
    output logic [2:0]  state_code,
    output logic        preset_mode,
    output logic [4:0]  band,
    output logic [3:0]  leg,
    output logic [8:0]  load_fine,
    output logic        m7,
    output logic        m9,
    output logic        osc_en,
    output logic        hold,
    output logic        prop_en,
    output logic        lock,
    output logic        lost,
    output logic        cal_fail,
    output logic        search_fail
);

    // ------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------

    localparam logic [8:0] WINDOW        = 9'd128;
    localparam logic [8:0] MID_FINE      = 9'd256;
    localparam int         SUM_TARGET    = 4 * 128;
    localparam int         TRIM_GAIN     = 3;
    localparam logic [4:0] WAIT_WINDOWS  = 5'd25;
    localparam logic [4:0] LOCK_WINDOWS  = 5'd4;
    localparam logic [3:0] TRIM_TRIES    = 4'd15;
    localparam logic [8:0] FINE_MARGIN   = 9'd8;
    localparam logic [5:0] RUN_LIMIT     = 6'd32;

    typedef enum logic [2:0] {
        IDLE      = 3'd0,
        WAIT      = 3'd1,
        CALIBRATE = 3'd2,
        SEARCH    = 3'd3,
        TRIM      = 3'd4,
        TRACK     = 3'd5,
        HALT      = 3'd6
    } state_t;

    localparam state_t RESET_STATE = START_TRACK ? TRACK : IDLE;

    // Up/down leg register, saturating at both ends. Bit 4 of the result
    // reports a step that the register could not take.
    function automatic logic [4:0] leg_step(input logic [3:0] code, input logic up);
        logic [4:0] moved;
        moved = up ? {1'b0, code} + 5'd1 : {1'b0, code} - 5'd1;
        if (moved[4])
            return {1'b1, code};
        return moved;
    endfunction

    state_t      state, state_next;
    logic        preset_mode_next;
    logic [4:0]  band_next;
    logic [3:0]  leg_next;
    logic [8:0]  load_fine_next;
    logic [8:0]  last_count, last_count_next;
    logic [10:0] sum, sum_next;
    logic [4:0]  tally, tally_next;
    logic [3:0]  tries, tries_next;
    logic        discard, discard_next;
    logic        lock_next, lost_next, cal_fail_next, search_fail_next;
    logic        range_ok, range_ok_next;
    logic        changes_ok, changes_ok_next;
    logic        end_held, end_held_next;
    logic [1:0]  divide;

    // ------------------------------------------------------------------
    // Window tests
    // ------------------------------------------------------------------

    logic        count_low;
    logic        first_band_close;
    logic        crossing;
    logic        upper_nearer;
    logic [10:0] sum_window;
    logic        fine_inside;
    logic        fine_at_end;
    logic        range_ok_now, changes_ok_now, end_held_now;
    logic        window_good, window_bad;
    logic [4:0]  leg_up, leg_down;
    logic [3:0]  leg_below;
    logic [1:0]  divide_now;
    logic        ratio_moved;

    // Two band steps at a band, 2 W / (16 + band) counts
    function automatic logic [8:0] two_steps(input logic [4:0] code);
        two_steps = '0;
        for (int b = 0; b < 32; b++)
            if (code == 5'(b))
                two_steps = 9'(2 * WINDOW / (16 + b));
    endfunction

    logic [8:0] step_limit;

    assign step_limit       = two_steps(band);
    assign count_low        = window_count < WINDOW;
    assign first_band_close = WINDOW - window_count <= step_limit;
    assign crossing         = last_count >= WINDOW && count_low &&
                              last_count - window_count <= step_limit;
    assign upper_nearer     = (last_count - WINDOW) < (WINDOW - window_count);
    assign leg_up           = leg_step(leg, 1'b1);
    assign leg_down         = leg_step(leg, 1'b0);
    assign leg_below        = leg_down[3:0];
    assign sum_window       = sum + 11'(window_count);

    assign fine_inside    = fine >= FINE_MARGIN && fine <= 9'd511 - FINE_MARGIN;
    assign fine_at_end    = fine == 9'd0 || fine == 9'd511;
    assign range_ok_now   = range_ok && fine_inside;
    assign changes_ok_now = changes_ok && run_length <= RUN_LIMIT;
    assign end_held_now   = end_held && fine_at_end;
    assign window_good    = window_count == WINDOW && range_ok_now && changes_ok_now;
    assign window_bad     = window_count != WINDOW || end_held_now;

    // Ratios 0 and 3 both divide by 8, so only a change of N counts.
    assign divide_now  = {ratio == 2'd2, ratio == 2'd1};
    assign ratio_moved = divide_now != divide;

    // ------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------

    int error;
    int trimmed;

    always_comb begin
        state_next       = state;
        preset_mode_next = preset_mode;
        band_next        = band;
        leg_next         = leg;
        load_fine_next   = load_fine;
        last_count_next  = last_count;
        sum_next         = sum;
        tally_next       = tally;
        tries_next       = tries;
        discard_next     = discard;
        lock_next        = lock;
        lost_next        = lost;
        cal_fail_next    = cal_fail;
        search_fail_next = search_fail;
        range_ok_next    = range_ok;
        changes_ok_next  = changes_ok;
        end_held_next    = end_held;
        window_restart   = 1'b0;
        error            = SUM_TARGET - int'(sum_window);
        trimmed          = int'(load_fine) + TRIM_GAIN * error;

        case (state)
            IDLE: begin
                band_next      = preset_band;
                leg_next       = preset_leg;
                load_fine_next = preset_fine;
                if (enable && !restart) begin
                    window_restart   = 1'b1;
                    preset_mode_next = preset;
                    if (preset)
                        state_next = TRACK;
                    else
                        state_next = WAIT;
                    tally_next       = '0;
                    discard_next     = 1'b0;
                    lock_next        = 1'b0;
                    lost_next        = 1'b0;
                    cal_fail_next    = 1'b0;
                    search_fail_next = 1'b0;
                    range_ok_next    = 1'b1;
                    changes_ok_next  = 1'b1;
                    end_held_next    = 1'b1;
                end
            end

            // bias settling
            WAIT: begin
                if (window_end) begin
                    tally_next = tally + 5'd1;
                    if (tally == WAIT_WINDOWS - 5'd1) begin
                        state_next   = CALIBRATE;
                        leg_next     = '0;
                        discard_next = 1'b1;
                    end
                end
            end

            // leg calibration, free-running core over /8
            CALIBRATE: begin
                if (window_end) begin
                    if (discard) begin
                        discard_next = 1'b0;
                    end else if (window_count < 9'(cal_target)) begin
                        {cal_fail_next, leg_next} = leg_up;
                        last_count_next = window_count;
                        discard_next    = 1'b1;
                        if (cal_fail_next)
                            state_next = HALT;
                    end else if (leg == 4'd0 && window_count > 9'(cal_target)) begin
                        cal_fail_next = 1'b1;
                        state_next    = HALT;
                    end else begin
                        if (leg != 4'd0 && 9'(cal_target) - last_count < window_count - 9'(cal_target))
                            leg_next = leg_below;
                        state_next     = SEARCH;
                        band_next      = band_start;
                        load_fine_next = MID_FINE;
                        tally_next     = '0;
                        discard_next   = 1'b1;
                    end
                end
            end

            // band search, walking down one band a window
            SEARCH: begin
                if (window_end) begin
                    if (discard) begin
                        discard_next = 1'b0;
                    end else if (tally == 5'd0 && count_low) begin
                        if (first_band_close) begin
                            state_next = TRIM;
                        end else begin
                            search_fail_next = 1'b1;
                            state_next       = HALT;
                        end
                    end else if (crossing) begin
                        if (upper_nearer)
                            band_next = band + 5'd1;
                        state_next = TRIM;
                    end else if (band == 5'd0) begin
                        search_fail_next = 1'b1;
                        state_next       = HALT;
                    end else begin
                        band_next       = band - 5'd1;
                        last_count_next = window_count;
                        tally_next      = 5'd1;
                    end
                    if (state_next == TRIM) begin
                        tally_next   = '0;
                        tries_next   = '0;
                        sum_next     = '0;
                        discard_next = 1'b1;
                    end
                end
            end

            // count trim on the sum of four windows
            TRIM: begin
                if (window_end) begin
                    if (discard) begin
                        discard_next = 1'b0;
                    end else if (tally != 5'd3) begin
                        sum_next   = sum_window;
                        tally_next = tally + 5'd1;
                    end else if (error >= -1 && error <= 1) begin
                        state_next      = TRACK;
                        tally_next      = '0;
                        range_ok_next   = 1'b1;
                        changes_ok_next = 1'b1;
                        end_held_next   = 1'b1;
                    end else if (tries == TRIM_TRIES) begin
                        search_fail_next = 1'b1;
                        state_next       = HALT;
                    end else begin
                        load_fine_next = trimmed < 0 ? 9'd0 : trimmed > 511 ? 9'd511 : 9'(trimmed);
                        sum_next       = '0;
                        tally_next     = '0;
                        tries_next     = tries + 4'd1;
                    end
                end
            end

            // lock and loss of lock
            TRACK: begin
                if (window_end) begin
                    range_ok_next   = 1'b1;
                    changes_ok_next = 1'b1;
                    end_held_next   = 1'b1;
                    if (lock && window_bad) begin
                        lock_next  = 1'b0;
                        lost_next  = 1'b1;
                        tally_next = '0;
                    end else if (!lock && window_good) begin
                        tally_next = tally + 5'd1;
                        if (tally == LOCK_WINDOWS - 5'd1)
                            lock_next = 1'b1;
                    end else if (!lock) begin
                        tally_next = '0;
                    end
                end else begin
                    range_ok_next   = range_ok_now;
                    changes_ok_next = changes_ok_now;
                    end_held_next   = end_held_now;
                end
            end

            default: ;
        endcase

        // A new ratio invalidates the band and fine codes, but not the bias
        // or the leg code, which is calibrated at /8 whatever N is. The
        // search starts again on a fresh window, and a preset loop reloads
        // its codes through idle.
        if (ratio_moved) begin
            if (preset_mode && state == TRACK) begin
                state_next = IDLE;
                lock_next  = 1'b0;
            end else if (state == SEARCH || state == TRIM || state == TRACK ||
                         (state == HALT && !cal_fail)) begin
                state_next       = SEARCH;
                band_next        = band_start;
                load_fine_next   = MID_FINE;
                tally_next       = '0;
                discard_next     = 1'b1;
                window_restart   = 1'b1;
                lock_next        = 1'b0;
                lost_next        = 1'b0;
                search_fail_next = 1'b0;
            end
        end

        if (state != IDLE && (!enable || restart || preset != preset_mode)) begin
            state_next = IDLE;
            lock_next  = 1'b0;
        end
    end

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= RESET_STATE;
            preset_mode <= START_TRACK;
            band        <= RESET_BAND;
            leg         <= RESET_LEG;
            load_fine   <= RESET_FINE;
            last_count  <= '0;
            sum         <= '0;
            tally       <= '0;
            tries       <= '0;
            discard     <= 1'b0;
            lock        <= 1'b0;
            lost        <= 1'b0;
            cal_fail    <= 1'b0;
            search_fail <= 1'b0;
            range_ok    <= 1'b1;
            changes_ok  <= 1'b1;
            end_held    <= 1'b1;
            divide      <= {RESET_RATIO == 2'd2, RESET_RATIO == 2'd1};
        end else begin
            state       <= state_next;
            preset_mode <= preset_mode_next;
            band        <= band_next;
            leg         <= leg_next;
            load_fine   <= load_fine_next;
            last_count  <= last_count_next;
            sum         <= sum_next;
            tally       <= tally_next;
            tries       <= tries_next;
            discard     <= discard_next;
            lock        <= lock_next;
            lost        <= lost_next;
            cal_fail    <= cal_fail_next;
            search_fail <= search_fail_next;
            range_ok    <= range_ok_next;
            changes_ok  <= changes_ok_next;
            end_held    <= end_held_next;
            divide      <= divide_now;
        end
    end

    // ------------------------------------------------------------------
    // Analog controls
    // ------------------------------------------------------------------

    // Decoded from the next state so that they move with it, and
    // registered so that each reaches its block from a flop. Between 14
    // and 18 the counter passes one cycle at /8, so that m7 and m9 never
    // overlap through the skew of their flops.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            osc_en <= START_TRACK;
            hold   <= 1'b0;
            m7     <= RESET_RATIO == 2'd1;
            m9     <= RESET_RATIO == 2'd2;
        end else begin
            osc_en <= state_next == SEARCH || state_next == TRIM || state_next == TRACK;
            hold   <= state_next == CALIBRATE;
            m7     <= state_next != CALIBRATE && ratio == 2'd1 && !m9;
            m9     <= state_next != CALIBRATE && ratio == 2'd2 && !m7;
        end
    end

    // Steering and the accumulator start together on a falling edge, away
    // from the PFD pulse that the rising edge starts.
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            prop_en <= 1'b0;
        else
            prop_en <= state == TRACK;
    end

    assign state_code = state;

endmodule
