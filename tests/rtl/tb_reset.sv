// ---------------------------------------------------------------------------
// tb_reset.sv    reset test for unknown outputs and reset straps
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_reset;

    localparam int PERIOD = 2500;

    logic       ref_clk   = 1'b0;
    logic       rst_n     = 1'b1;
    logic       div_clk   = 1'b0;
    logic       early     = 1'b0;
    logic [2:0] reg_addr  = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_we    = 1'b0;

    int passed = 0;
    int failed = 0;

    // ------------------------------------------------------------------
    // Default straps and preset straps
    // ------------------------------------------------------------------

    logic [7:0]  idle_rdata, strap_rdata;
    logic [4:0]  idle_band,  strap_band;
    logic [4:0]  idle_bin,   strap_bin;
    logic [14:0] idle_unit,  strap_unit;
    logic [3:0]  idle_leg,   strap_leg;
    logic [8:0]  idle_flags, strap_flags;

    watchlock_logic idle (
        .ref_clk, .rst_n, .div_clk, .early, .reg_addr, .reg_wdata, .reg_we,
        .reg_rdata (idle_rdata), .band (idle_band), .fine_bin (idle_bin), .fine_unit (idle_unit),
        .leg (idle_leg),
        .m7 (idle_flags[0]), .m9 (idle_flags[1]), .osc_en (idle_flags[2]), .hold (idle_flags[3]),
        .prop_en (idle_flags[4]), .lock (idle_flags[5]), .lost (idle_flags[6]),
        .cal_fail (idle_flags[7]), .search_fail (idle_flags[8])
    );

    watchlock_logic #(
        .RESET_CTRL (8'h15),
        .RESET_BAND (5'd17),
        .RESET_FINE (9'd300),
        .RESET_FRAC (10'd512),
        .RESET_LEG  (4'd9)
    ) strap (
        .ref_clk, .rst_n, .div_clk, .early, .reg_addr, .reg_wdata, .reg_we,
        .reg_rdata (strap_rdata), .band (strap_band), .fine_bin (strap_bin), .fine_unit (strap_unit),
        .leg (strap_leg),
        .m7 (strap_flags[0]), .m9 (strap_flags[1]), .osc_en (strap_flags[2]), .hold (strap_flags[3]),
        .prop_en (strap_flags[4]), .lock (strap_flags[5]), .lost (strap_flags[6]),
        .cal_fail (strap_flags[7]), .search_fail (strap_flags[8])
    );

    // ------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------

    task automatic check(input string name, input logic ok);
        if (ok === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL  %s at %0t", name, $time);
        end
    endtask

    // Icarus reads $isunknown of a concatenation of nets as unknown, so the
    // outputs are gathered into one vector first.
    logic [45:0] idle_outputs, strap_outputs;

    assign idle_outputs  = {idle_rdata, idle_band, idle_bin, idle_unit, idle_leg, idle_flags};
    assign strap_outputs = {strap_rdata, strap_band, strap_bin, strap_unit, strap_leg, strap_flags};

    task automatic check_known(input string when);
        check({"idle outputs known ", when},  !$isunknown(idle_outputs));
        check({"strap outputs known ", when}, !$isunknown(strap_outputs));
    endtask

    function automatic logic [14:0] unit_lines(input logic [8:0] code);
        return 15'h7fff >> (4'd15 - code[8:5]);
    endfunction

    task automatic check_lines(input string when);
        check({"idle DAC lines decode the code ", when},
              {idle_unit, idle_bin} === {unit_lines(idle.integral.fine), idle.integral.fine[4:0]});
        check({"strap DAC lines decode the code ", when},
              {strap_unit, strap_bin} === {unit_lines(strap.integral.fine), strap.integral.fine[4:0]});
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    int seed = 7;

    initial begin
        #1 rst_n = 1'b0;
        #10;

        // in reset, before any clock
        check_known("in reset");
        check("idle straps give idle codes",
              {idle_band, idle_bin, idle_unit, idle_leg, idle_flags} === '0);
        check("preset straps give the codes",
              strap_band === 5'd17 && strap_leg === 4'd9);
        check("preset straps give the fine lines of 300",
              strap_bin === 5'd12 && strap_unit === 15'h01ff);
        check_lines("in reset");
        // prop_en stays low until the first edge after release
        check("preset straps start tracking",
              strap_flags === 9'b0_0000_0110);

        for (int addr = 0; addr < 8; addr++) begin
            reg_addr = addr[2:0];
            #10 check_known("on register reads");
        end
        reg_addr = '0;

        // running after release: the strap loop tracks from the first
        // rising edge and steers from the falling edge after it
        #100 rst_n = 1'b1;
        @(posedge ref_clk);
        #1 check("prop_en low after the first rising edge", strap_flags[4] === 1'b0);
        @(negedge ref_clk);
        #1 check("prop_en high from the first falling edge", strap_flags[4] === 1'b1);
        repeat (200) begin
            @(negedge ref_clk);
            #100;
            early    = $urandom(seed) % 2;
            seed     = seed + 1;
            reg_addr = $urandom(seed) % 8;
            check_known("after release");
            check_lines("after release");
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "reset test failed");
        $finish;
    end

    always #(PERIOD / 2) if (rst_n) ref_clk = ~ref_clk;
    always #(PERIOD * 9 / 4) div_clk = ~div_clk;

endmodule
