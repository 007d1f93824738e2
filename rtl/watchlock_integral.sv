// ---------------------------------------------------------------------------
// watchlock_integral.sv    integral accumulator, boost and fine modulator
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module watchlock_integral #(
    parameter logic [8:0] RESET_FINE = 9'd0,
    parameter logic [9:0] RESET_FRAC = 10'd0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        track,
    input  logic [8:0]  preset_fine,
    input  logic [9:0]  preset_frac,
    input  logic        early,
    output logic [4:0]  fine_bin,
    output logic [14:0] fine_unit,
    output logic        boost
);

    localparam int          FRAC_BITS  = 10;
    localparam int          ACC_BITS   = 9 + FRAC_BITS;
    localparam logic [18:0] ACC_MAX    = 19'h7ffff;
    localparam logic [18:0] KI         = 19'd1;
    localparam logic [18:0] KI_BOOST   = 19'd8;
    localparam logic [3:0]  BOOST_RUN  = 4'd12;
    localparam logic [3:0]  RUN_MAX    = 4'd15;

    logic [ACC_BITS-1:0]  accumulator;
    logic [FRAC_BITS-1:0] residue;
    logic [8:0]           fine;
    logic [3:0]           run_length;
    logic                 last_early;

    // ------------------------------------------------------------------
    // Run length and step size
    // ------------------------------------------------------------------

    logic [3:0]  next_run;
    logic [18:0] step;

    always_comb begin
        if (run_length != 4'd0 && early == last_early)
            next_run = (run_length == RUN_MAX) ? RUN_MAX : run_length + 4'd1;
        else
            next_run = 4'd1;
        step = (next_run > BOOST_RUN) ? KI_BOOST : KI;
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

    assign next_fine = !track        ? preset_fine :
                       sum[ACC_BITS] ? 9'h1ff      : sum[ACC_BITS-1:FRAC_BITS];

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= {RESET_FINE, RESET_FRAC};
            residue     <= '0;
            run_length  <= '0;
            last_early  <= 1'b0;
        end else if (!track) begin
            accumulator <= {preset_fine, preset_frac};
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
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            fine      <= RESET_FINE;
            fine_unit <= thermometer(RESET_FINE);
        end else begin
            fine      <= next_fine;
            fine_unit <= thermometer(next_fine);
        end
    end

    assign fine_bin = fine[4:0];
    assign boost    = (run_length > BOOST_RUN);

endmodule
