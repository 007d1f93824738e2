// ---------------------------------------------------------------------------
// watchlock_logic.sv    loop control logic and register block
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

// Reset values are straps, so a deck can start the loop in preset tracking.
module watchlock_logic #(
    parameter logic [7:0] RESET_CTRL       = 8'h40,
    parameter logic [4:0] RESET_BAND       = 5'd0,
    parameter logic [8:0] RESET_FINE       = 9'd0,
    parameter logic [9:0] RESET_FRAC       = 10'd0,
    parameter logic [3:0] RESET_LEG        = 4'd0,
    parameter logic [7:0] RESET_CAL_TARGET = 8'd162,
    parameter logic [4:0] RESET_B_START    = 5'd27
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
    output logic        cal_fail,
    output logic        search_fail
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

    localparam logic       START_TRACK = RESET_CTRL[CTRL_ENABLE] && RESET_CTRL[CTRL_PRESET];
    localparam logic [2:0] STATE_IDLE  = 3'd0;

    // ------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------

    // One stage is enough here: a flop has a whole reference period to
    // settle, and a preset loop released half a cycle before a rising edge
    // still tracks from that edge.
    logic reset_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_n <= 1'b0;
        else
            reset_n <= 1'b1;
    end

    // ------------------------------------------------------------------
    // Register writes
    // ------------------------------------------------------------------

    logic [6:0] ctrl_reg;
    logic [3:0] leg_reg;
    logic [4:0] band_reg;
    logic [8:0] fine_reg;
    logic [9:2] frac_reg;
    logic [7:0] cal_target_reg;
    logic [4:0] band_start_reg;
    logic [1:0] boost_run_reg;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            ctrl_reg       <= RESET_CTRL[6:0];
            leg_reg        <= RESET_LEG;
            band_reg       <= RESET_BAND;
            fine_reg       <= RESET_FINE;
            frac_reg       <= RESET_FRAC[9:2];
            cal_target_reg <= RESET_CAL_TARGET;
            band_start_reg <= RESET_B_START;
            boost_run_reg  <= 2'd0;
        end else begin
            ctrl_reg[CTRL_RESTART] <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    ADDR_CTRL:       ctrl_reg       <= reg_wdata[6:0];
                    ADDR_LEG:        leg_reg        <= reg_wdata[3:0];
                    ADDR_BAND:       band_reg       <= reg_wdata[4:0];
                    ADDR_FINE_LO:    fine_reg[7:0]  <= reg_wdata;
                    ADDR_FINE_HI:    {frac_reg[9:3], fine_reg[8]} <= reg_wdata;
                    ADDR_CAL_TARGET: cal_target_reg <= reg_wdata;
                    ADDR_LOCK_CFG:   {band_start_reg, boost_run_reg, frac_reg[2]} <= reg_wdata;
                    default:         ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------
    // Decision capture
    // ------------------------------------------------------------------

    // The BBPD resolves just after the rising edge that clocks it, so its
    // decision is taken on the falling edge, clear of that edge's skew.
    logic early_fall;

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            early_fall <= 1'b0;
        else
            early_fall <= early;
    end

    // ------------------------------------------------------------------
    // Divided clock count
    // ------------------------------------------------------------------

    logic       window_restart;
    logic       window_end;
    logic [8:0] window_count;

    watchlock_counter counter (
        .ref_clk      (ref_clk),
        .reset_n      (reset_n),
        .rst_n        (rst_n),
        .div_clk      (div_clk),
        .restart      (window_restart),
        .window_end   (window_end),
        .window_count (window_count)
    );

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------

    logic [2:0] state_code;
    logic       preset_mode;
    logic [8:0] load_fine;
    logic [8:0] fine;
    logic [9:0] fraction;
    logic [5:0] run_length;
    logic       boost;

    watchlock_sequencer #(
        .START_TRACK (START_TRACK),
        .RESET_RATIO (RESET_CTRL[4:3]),
        .RESET_BAND  (RESET_BAND),
        .RESET_FINE  (RESET_FINE),
        .RESET_LEG   (RESET_LEG)
    ) sequencer (
        .ref_clk        (ref_clk),
        .reset_n        (reset_n),
        .enable         (ctrl_reg[CTRL_ENABLE]),
        .restart        (ctrl_reg[CTRL_RESTART]),
        .preset         (ctrl_reg[CTRL_PRESET]),
        .ratio          (ctrl_reg[4:3]),
        .cal_target     (cal_target_reg),
        .band_start     (band_start_reg),
        .preset_band    (band_reg),
        .preset_fine    (fine_reg),
        .preset_leg     (leg_reg),
        .window_end     (window_end),
        .window_count   (window_count),
        .fine           (fine),
        .run_length     (run_length),
        .window_restart (window_restart),
        .state_code     (state_code),
        .preset_mode    (preset_mode),
        .band           (band),
        .leg            (leg),
        .load_fine      (load_fine),
        .m7             (m7),
        .m9             (m9),
        .osc_en         (osc_en),
        .hold           (hold),
        .prop_en        (prop_en),
        .lock           (lock),
        .lost           (lost),
        .cal_fail       (cal_fail),
        .search_fail    (search_fail)
    );

    // ------------------------------------------------------------------
    // Integral path
    // ------------------------------------------------------------------

    // The two lowest fraction bits exist only as straps. In idle the
    // accumulator loads the registers directly, because a preset restart
    // leaves idle on the edge that the sequencer's own copy of the fine
    // code would take.
    logic [8:0] load_code;
    logic [9:0] load_frac;

    assign load_code = (state_code == STATE_IDLE) ? fine_reg : load_fine;
    assign load_frac = (state_code == STATE_IDLE || preset_mode) ? {frac_reg, RESET_FRAC[1:0]} : 10'd0;

    watchlock_integral #(
        .RESET_FINE (RESET_FINE),
        .RESET_FRAC (RESET_FRAC)
    ) integral (
        .ref_clk    (ref_clk),
        .reset_n    (reset_n),
        .track      (prop_en),
        .load_fine  (load_code),
        .load_frac  (load_frac),
        .early      (early_fall),
        .boost_step (ctrl_reg[6:5]),
        .boost_run  (boost_run_reg),
        .fine_bin   (fine_bin),
        .fine_unit  (fine_unit),
        .fine       (fine),
        .fraction   (fraction),
        .run_length (run_length),
        .boost      (boost)
    );

    // ------------------------------------------------------------------
    // Register reads
    // ------------------------------------------------------------------

    logic [7:0] read_bank [8];

    assign read_bank[ADDR_CTRL]       = {1'b0, ctrl_reg};
    assign read_bank[ADDR_STATUS]     = {state_code, boost, search_fail, cal_fail, lost, lock};
    assign read_bank[ADDR_LEG]        = {4'b0000, leg};
    assign read_bank[ADDR_BAND]       = {3'b000, band};
    assign read_bank[ADDR_FINE_LO]    = fine[7:0];
    assign read_bank[ADDR_FINE_HI]    = {fraction[9:3], fine[8]};
    assign read_bank[ADDR_CAL_TARGET] = cal_target_reg;
    assign read_bank[ADDR_LOCK_CFG]   = {band_start_reg, boost_run_reg, fraction[2]};

    assign reg_rdata = read_bank[reg_addr];

endmodule
