// ---------------------------------------------------------------------------
// watchlock_integral.sv    integral accumulator, boost and fine modulator
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module watchlock_integral #(
    parameter logic [8:0] RESET_FINE = 9'd0,
    parameter logic [9:0] RESET_FRAC = 10'd0
) (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic        track,
    input  logic [8:0]  load_fine,
    input  logic [9:0]  load_frac,
    input  logic        early,
    input  logic [1:0]  boost_step,
    input  logic [1:0]  boost_run,
    output logic [4:0]  fine_bin,
    output logic [14:0] fine_unit,
    output logic [8:0]  fine,
    output logic [9:0]  fraction,
    output logic [5:0]  run_length,
    output logic        boost
);

    localparam int          FRAC_BITS = 10;
    localparam int          ACC_BITS  = 9 + FRAC_BITS;
    localparam logic [18:0] ACC_MAX   = 19'h7ffff;
    localparam logic [18:0] KI        = 19'd1;
    localparam logic [5:0]  RUN_MAX   = 6'd63;

    // The ring's frequency at fixed codes climbs by up to 0.15 % a us near
    // 125 C in the temperature ramp, which 2 Ki a cycle cannot follow. A run
    // past RAMP_RUN therefore steps KI_RAMP while the boost is on.
    localparam logic [18:0] KI_RAMP   = 19'd16;
    localparam logic [5:0]  RAMP_RUN  = 6'd48;

    logic [ACC_BITS-1:0]  accumulator;
    logic [FRAC_BITS-1:0] residue;
    logic                 last_early;

    // ------------------------------------------------------------------
    // Boost settings
    // ------------------------------------------------------------------

    logic [18:0] ki_boost;
    logic [5:0]  threshold;

    always_comb begin
        case (boost_step)
            2'd0:    ki_boost = 19'd8;
            2'd1:    ki_boost = 19'd4;
            2'd2:    ki_boost = 19'd2;
            default: ki_boost = KI;
        endcase
        case (boost_run)
            2'd0:    threshold = 6'd12;
            2'd1:    threshold = 6'd16;
            2'd2:    threshold = 6'd24;
            default: threshold = 6'd32;
        endcase
    end

    // ------------------------------------------------------------------
    // Run length and step size
    // ------------------------------------------------------------------

    logic [5:0]  next_run;
    logic [18:0] step;

    always_comb begin
        if (run_length != 6'd0 && early == last_early)
            next_run = (run_length == RUN_MAX) ? RUN_MAX : run_length + 6'd1;
        else
            next_run = 6'd1;
        if (next_run > RAMP_RUN && ki_boost != KI)
            step = KI_RAMP;
        else if (next_run > threshold)
            step = ki_boost;
        else
            step = KI;
    end

    // ------------------------------------------------------------------
    // Saturating accumulator
    // ------------------------------------------------------------------

    logic [18:0] next_accumulator;

    always_comb begin
        if (early)
            next_accumulator = (accumulator < step) ? '0 : accumulator - step;
        else
            next_accumulator = (accumulator > ACC_MAX - step) ? ACC_MAX : accumulator + step;
    end

    // ------------------------------------------------------------------
    // First-order error-feedback modulator
    // ------------------------------------------------------------------

    logic [ACC_BITS:0] sum;

    assign sum = {1'b0, accumulator} + {{(ACC_BITS + 1 - FRAC_BITS){1'b0}}, residue};

    // ------------------------------------------------------------------
    // Fine code and its DAC lines
    // ------------------------------------------------------------------

    // Unit k is on for a code of 32 (k + 1) or more.
    function automatic logic [14:0] thermometer(input logic [8:0] code);
        for (int k = 0; k < 15; k++)
            thermometer[k] = (code[8:5] > 4'(k));
    endfunction

    logic [8:0] next_fine;

    assign next_fine = !track        ? load_fine :
                       sum[ACC_BITS] ? 9'h1ff    : sum[ACC_BITS-1:FRAC_BITS];

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            accumulator <= {RESET_FINE, RESET_FRAC};
            residue     <= '0;
            run_length  <= '0;
            last_early  <= 1'b0;
        end else if (!track) begin
            accumulator <= {load_fine, load_frac};
            residue     <= '0;
            run_length  <= '0;
            last_early  <= 1'b0;
        end else begin
            accumulator <= next_accumulator;
            residue     <= sum[FRAC_BITS-1:0];
            run_length  <= next_run;
            last_early  <= early;
        end
    end

    // The unit lines are decoded from the next code and registered beside it,
    // so every switch of the fine DAC moves on the same reference edge.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            fine      <= RESET_FINE;
            fine_unit <= thermometer(RESET_FINE);
        end else begin
            fine      <= next_fine;
            fine_unit <= thermometer(next_fine);
        end
    end

    assign fine_bin = fine[4:0];
    assign fraction = accumulator[FRAC_BITS-1:0];
    assign boost    = (run_length > threshold);

endmodule
