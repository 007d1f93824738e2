// ---------------------------------------------------------------------------
// model_logic.sv    logic with strap inputs, for the model in Verilator
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

// The d_cosim shim for Verilator orders ports by its own rule and shifts an
// int, so the model sees two input and two output vectors of under 32 bits.
// The strap lines are written into the registers after reset, so one
// compiled library serves every preset.
module model_logic (
    input  logic [22:0] in_a,
    input  logic [22:0] in_b,
    output logic [13:0] out_a,
    output logic [12:0] out_b
);

    logic [45:0] in_bus;
    logic [26:0] out_bus;

    assign in_bus         = {in_a, in_b};
    assign {out_a, out_b} = out_bus;

    logic       ref_clk, rst_n, div_clk, early;
    logic [7:0] ctrl_strap, lock_cfg_strap, frac_strap;
    logic [3:0] leg_strap;
    logic [4:0] band_strap;
    logic [8:0] fine_strap;

    assign {ref_clk, rst_n, div_clk, early, ctrl_strap, lock_cfg_strap,
            leg_strap, band_strap, fine_strap, frac_strap} = in_bus;

    // ------------------------------------------------------------------
    // Register writes after reset
    // ------------------------------------------------------------------

    logic [3:0] step;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            step <= 4'd0;
        else if (step != 4'd15)
            step <= step + 4'd1;
    end

    always_comb begin
        reg_we    = 1'b1;
        reg_addr  = 3'd0;
        reg_wdata = 8'd0;
        case (step)
            4'd3:    begin reg_addr = 3'd2; reg_wdata = {4'd0, leg_strap};          end
            4'd4:    begin reg_addr = 3'd3; reg_wdata = {3'd0, band_strap};         end
            4'd5:    begin reg_addr = 3'd4; reg_wdata = fine_strap[7:0];            end
            4'd6:    begin reg_addr = 3'd5; reg_wdata = {frac_strap[7:1], fine_strap[8]}; end
            4'd7:    begin reg_addr = 3'd7; reg_wdata = {lock_cfg_strap[7:1], frac_strap[0]}; end
            4'd8:    begin reg_addr = 3'd0; reg_wdata = ctrl_strap;                 end
            default: reg_we = 1'b0;
        endcase
    end

    // ------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------

    logic [7:0]  reg_rdata;
    logic [4:0]  band, fine_bin;
    logic [14:0] fine_unit;
    logic [3:0]  leg;
    logic        m7, m9, osc_en, hold, prop_en, lock, lost, cal_fail, search_fail;

    watchlock_logic logic_core (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .div_clk     (div_clk),
        .early       (early),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_we      (reg_we),
        .reg_rdata   (reg_rdata),
        .band        (band),
        .fine_bin    (fine_bin),
        .fine_unit   (fine_unit),
        .leg         (leg),
        .m7          (m7),
        .m9          (m9),
        .osc_en      (osc_en),
        .hold        (hold),
        .prop_en     (prop_en),
        .lock        (lock),
        .lost        (lost),
        .cal_fail    (cal_fail),
        .search_fail (search_fail)
    );

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------

    // The fine code goes out in binary, one bridge a bit.
    logic [8:0] fine;

    always_comb begin
        fine = {4'd0, fine_bin};
        for (int k = 0; k < 15; k++)
            fine = fine + (fine_unit[k] ? 9'd32 : 9'd0);
    end

    assign out_bus = {band, fine, leg, m7, m9, osc_en, hold, prop_en,
                      lock, lost, cal_fail, search_fail};

endmodule
