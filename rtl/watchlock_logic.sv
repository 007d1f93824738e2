// ---------------------------------------------------------------------------
// watchlock_logic.sv    loop control logic and register block
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

// Reset values are straps, so a deck can start the loop in preset tracking.
module watchlock_logic #(
    parameter logic [7:0] RESET_CTRL = 8'h00,
    parameter logic [4:0] RESET_BAND = 5'd0,
    parameter logic [8:0] RESET_FINE = 9'd0,
    parameter logic [9:0] RESET_FRAC = 10'd0,
    parameter logic [3:0] RESET_LEG  = 4'd0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        early,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [4:0]  band,
    output logic [4:0]  fine_bin,
    output logic [14:0] fine_unit,
    output logic [3:0]  leg,
    output logic        m7,
    output logic        m9,
    output logic        osc_en,
    output logic        hold,
    output logic        prop_en,
    output logic        lock,
    output logic        lost,
    output logic        cal_fail
);

    // ------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------

    localparam logic [2:0] ADDR_CTRL       = 3'd0;
    localparam logic [2:0] ADDR_STATUS     = 3'd1;
    localparam logic [2:0] ADDR_LEG        = 3'd2;
    localparam logic [2:0] ADDR_BAND       = 3'd3;
    localparam logic [2:0] ADDR_FINE_LO    = 3'd4;
    localparam logic [2:0] ADDR_FINE_HI    = 3'd5;
    localparam logic [2:0] ADDR_CAL_TARGET = 3'd6;
    localparam logic [2:0] ADDR_LOCK_CFG   = 3'd7;

    localparam int CTRL_ENABLE  = 0;
    localparam int CTRL_RESTART = 1;
    localparam int CTRL_PRESET  = 2;

    localparam logic [1:0] RATIO_14 = 2'd1;
    localparam logic [1:0] RATIO_18 = 2'd2;

    typedef enum logic [1:0] {
        IDLE  = 2'd0,
        TRACK = 2'd3
    } state_t;

    localparam state_t RESET_STATE =
        (RESET_CTRL[CTRL_ENABLE] && RESET_CTRL[CTRL_PRESET]) ? TRACK : IDLE;

    logic [7:0] ctrl_reg;
    logic [3:0] leg_reg;
    logic [4:0] band_reg;
    logic [8:0] fine_reg;
    logic [9:0] frac_reg;
    logic [7:0] cal_target_reg;
    state_t     state;
    logic       boost;

    // ------------------------------------------------------------------
    // Register writes
    // ------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl_reg       <= RESET_CTRL;
            leg_reg        <= RESET_LEG;
            band_reg       <= RESET_BAND;
            fine_reg       <= RESET_FINE;
            frac_reg       <= RESET_FRAC;
            cal_target_reg <= 8'd0;
        end else begin
            ctrl_reg[CTRL_RESTART] <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    ADDR_CTRL:       ctrl_reg       <= reg_wdata;
                    ADDR_LEG:        leg_reg        <= reg_wdata[3:0];
                    ADDR_BAND:       band_reg       <= reg_wdata[4:0];
                    ADDR_FINE_LO:    fine_reg[7:0]  <= reg_wdata;
                    ADDR_FINE_HI:    {frac_reg[1:0], fine_reg[8]} <= {reg_wdata[7:6], reg_wdata[0]};
                    ADDR_CAL_TARGET: cal_target_reg <= reg_wdata;
                    ADDR_LOCK_CFG:   frac_reg[9:2]  <= reg_wdata;
                    default:         ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------
    // Register reads
    // ------------------------------------------------------------------

    logic [7:0] read_bank [8];

    assign read_bank[ADDR_CTRL]       = ctrl_reg;
    assign read_bank[ADDR_STATUS]     = {3'b000, boost, state == TRACK, cal_fail, lost, lock};
    assign read_bank[ADDR_LEG]        = {4'b0000, leg_reg};
    assign read_bank[ADDR_BAND]       = {3'b000, band_reg};
    assign read_bank[ADDR_FINE_LO]    = fine_reg[7:0];
    assign read_bank[ADDR_FINE_HI]    = {frac_reg[1:0], 5'b00000, fine_reg[8]};
    assign read_bank[ADDR_CAL_TARGET] = cal_target_reg;
    assign read_bank[ADDR_LOCK_CFG]   = frac_reg[9:2];

    assign reg_rdata = read_bank[reg_addr];

    // ------------------------------------------------------------------
    // Mode control
    // ------------------------------------------------------------------

    logic start_preset;

    assign start_preset = ctrl_reg[CTRL_ENABLE] && ctrl_reg[CTRL_PRESET] && !ctrl_reg[CTRL_RESTART];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            state <= RESET_STATE;
        else if (state == IDLE && start_preset)
            state <= TRACK;
        else if (state == TRACK && !start_preset)
            state <= IDLE;
    end

    // ------------------------------------------------------------------
    // Band and leg codes
    // ------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            band <= RESET_BAND;
            leg  <= RESET_LEG;
        end else if (state == IDLE) begin
            band <= band_reg;
            leg  <= leg_reg;
        end
    end

    // ------------------------------------------------------------------
    // Integral path
    // ------------------------------------------------------------------

    watchlock_integral #(
        .RESET_FINE (RESET_FINE),
        .RESET_FRAC (RESET_FRAC)
    ) integral (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .track       (state == TRACK),
        .preset_fine (fine_reg),
        .preset_frac (frac_reg),
        .early       (early),
        .fine_bin    (fine_bin),
        .fine_unit   (fine_unit),
        .boost       (boost)
    );

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------

    // The proportional path opens one reference edge after reset, so a preset
    // loop starts steering on a known edge.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            prop_en <= 1'b0;
        else
            prop_en <= (state == TRACK);
    end

    assign m7       = (ctrl_reg[4:3] == RATIO_14);
    assign m9       = (ctrl_reg[4:3] == RATIO_18);
    assign osc_en   = (state == TRACK);
    assign hold     = 1'b0;
    assign lock     = 1'b0;
    assign lost     = 1'b0;
    assign cal_fail = 1'b0;

endmodule
