// ---------------------------------------------------------------------------
// tb_integral.sv    integral path, preset and register testbench
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_integral;

    localparam int PERIOD = 2500;

    localparam logic [2:0] ADDR_CTRL       = 3'd0;
    localparam logic [2:0] ADDR_STATUS     = 3'd1;
    localparam logic [2:0] ADDR_LEG        = 3'd2;
    localparam logic [2:0] ADDR_BAND       = 3'd3;
    localparam logic [2:0] ADDR_FINE_LO    = 3'd4;
    localparam logic [2:0] ADDR_FINE_HI    = 3'd5;
    localparam logic [2:0] ADDR_CAL_TARGET = 3'd6;
    localparam logic [2:0] ADDR_LOCK_CFG   = 3'd7;

    localparam logic [7:0] ENABLE  = 8'h01;
    localparam logic [7:0] RESTART = 8'h02;
    localparam logic [7:0] PRESET  = 8'h04;
    localparam logic [7:0] N14     = 8'h08;
    localparam logic [7:0] N18     = 8'h10;
    localparam logic [7:0] STEP_4  = 8'h20;
    localparam logic [7:0] STEP_2  = 8'h40;
    localparam logic [7:0] STEP_1  = 8'h60;

    localparam logic [2:0] IDLE  = 3'd0;
    localparam logic [2:0] WAIT  = 3'd1;
    localparam logic [2:0] TRACK = 3'd5;

    localparam int ACC_MAX = (1 << 19) - 1;

    logic        ref_clk   = 1'b0;
    logic        rst_n     = 1'b1;
    logic        div_clk   = 1'b0;
    logic        early     = 1'b0;
    logic [2:0]  reg_addr  = '0;
    logic [7:0]  reg_wdata = '0;
    logic        reg_we    = 1'b0;
    logic [7:0]  reg_rdata;
    logic [4:0]  band;
    logic [4:0]  fine_bin;
    logic [14:0] fine_unit;
    logic [8:0]  fine;
    logic [3:0]  leg;
    logic        m7, m9, osc_en, hold, prop_en, lock, lost, cal_fail, search_fail;

    int passed = 0;
    int failed = 0;

    watchlock_logic dut (.*);

    // fine code as the DAC sums it
    assign fine = 9'(fine_bin) + 9'(32 * $countones(fine_unit));

    always #(PERIOD / 2) ref_clk = ~ref_clk;
    always #(PERIOD * 9 / 4) div_clk = ~div_clk;

    // ------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------

    function automatic int accumulator();
        return int'(dut.integral.accumulator);
    endfunction

    function automatic logic [14:0] unit_lines(input logic [8:0] code);
        return 15'h7fff >> (4'd15 - code[8:5]);
    endfunction

    task automatic check(input string name, input logic ok);
        if (ok === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL  %s", name);
        end
    endtask

    // Inputs change 100 ps after the rising edge. A decision set there is
    // taken on the falling edge and used on the next rising edge, so each
    // cycle applies the decision set at its start.
    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
        #100;
    endtask

    task automatic write(input logic [2:0] addr, input logic [7:0] data);
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
        cycles(1);
        reg_we    = 1'b0;
    endtask

    task automatic read(input logic [2:0] addr, output logic [7:0] data);
        reg_addr = addr;
        #1 data  = reg_rdata;
    endtask

    task automatic preset(input int code, input int frac, input logic [7:0] extra = 8'h00);
        write(ADDR_CTRL,     8'h00);
        write(ADDR_FINE_LO,  code[7:0]);
        write(ADDR_FINE_HI,  {frac[9:3], code[8]});
        write(ADDR_LOCK_CFG, {5'd27, 2'd0, frac[2]});
        write(ADDR_CTRL,     ENABLE | PRESET | N18 | extra);
        cycles(2);
    endtask

    // Applies count decisions of one sign and returns the accumulator change.
    task automatic decide(input logic value, input int count, output int change);
        int start;
        start = accumulator();
        for (int k = 0; k < count; k++) begin
            early = value;
            cycles(1);
        end
        change = accumulator() - start;
    endtask

    // ------------------------------------------------------------------
    // DAC lines after every edge
    // ------------------------------------------------------------------

    int line_edges  = 0;
    int line_errors = 0;

    always @(posedge ref_clk) begin
        #1;
        line_edges++;
        if (fine_bin !== dut.integral.fine[4:0] || fine_unit !== unit_lines(dut.integral.fine)) begin
            line_errors++;
            if (line_errors <= 4)
                $display("lines %b %b for code %0d at %0t", fine_unit, fine_bin, dut.integral.fine, $time);
        end
    end

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    logic [7:0] data;
    int         change;
    int         sum_fine;
    int         previous;
    logic       monotonic;

    initial begin
        #1 rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(2);

        // idle after reset
        check("idle osc_en low",  osc_en  === 1'b0);
        check("idle prop_en low", prop_en === 1'b0);
        check("idle hold low",    hold    === 1'b0);
        check("status clear",     {lock, lost, cal_fail, search_fail} === 4'b0000);
        read(ADDR_CAL_TARGET, data);
        check("CAL_TARGET resets to 162", data === 8'd162);
        read(ADDR_LOCK_CFG, data);
        check("B_START resets to 27", data[7:3] === 5'd27 && data[2:1] === 2'd0);

        // register access; reads return the live codes
        write(ADDR_LEG,      8'd9);
        write(ADDR_BAND,     8'd17);
        write(ADDR_FINE_LO,  8'd44);
        write(ADDR_FINE_HI,  8'b1000_0001);
        write(ADDR_LOCK_CFG, 8'd133);
        cycles(1);
        check("idle band follows BAND", band === 5'd17);
        check("idle leg follows LEG",   leg  === 4'd9);
        check("idle fine follows FINE", fine === 9'd300);
        read(ADDR_LEG, data);      check("LEG reads the live code",     data === 8'd9);
        read(ADDR_BAND, data);     check("BAND reads the live code",    data === 8'd17);
        read(ADDR_FINE_LO, data);  check("FINE_LO reads the live code", data === 8'd44);
        read(ADDR_FINE_HI, data);  check("FINE_HI reads the live code", data === 8'b1000_0001);
        read(ADDR_LOCK_CFG, data); check("LOCK_CFG read back",          data === 8'd133);
        write(ADDR_LOCK_CFG, 8'd0);

        // enable alone starts the sequence at the bias wait
        write(ADDR_CTRL, ENABLE);
        cycles(2);
        read(ADDR_STATUS, data);
        check("enable alone starts the bias wait", data[7:5] === WAIT);
        check("bias wait keeps osc_en low",  osc_en  === 1'b0);
        check("bias wait keeps prop_en low", prop_en === 1'b0);
        check("bias wait keeps hold low",    hold    === 1'b0);
        write(ADDR_CTRL, 8'h00);
        cycles(1);
        read(ADDR_STATUS, data);
        check("disable returns to idle", data[7:5] === IDLE);

        // preset load and tracking
        write(ADDR_CTRL, ENABLE | PRESET | N18);
        check("preset loads accumulator", accumulator() === (300 << 10) + 512);
        cycles(1);
        check("tracking osc_en high",  osc_en  === 1'b1);
        check("prop_en waits for the falling edge", prop_en === 1'b0);
        @(negedge ref_clk);
        #1 check("tracking prop_en high on the falling edge", prop_en === 1'b1);
        cycles(1);
        check("tracking hold low",     hold    === 1'b0);
        check("N = 18 sets m9 alone",  {m7, m9} === 2'b01);
        read(ADDR_STATUS, data);
        check("STATUS shows tracking", data[7:5] === TRACK);
        check("preset band and leg",   band === 5'd17 && leg === 4'd9);

        // known decision patterns
        decide(1'b0, 10, change);
        check("ten late decisions add 10 Ki", change == 10);
        decide(1'b1, 11, change);
        check("eleven early decisions remove 11 Ki", change == -11);
        decide(1'b0, 12, change);
        check("a run of 12 stays at Ki", change == 12);
        read(ADDR_STATUS, data);
        check("no boost after 12", data[4] === 1'b0);
        decide(1'b0, 3, change);
        check("decisions after a run of 12 step 8 Ki", change == 24);
        read(ADDR_STATUS, data);
        check("boost shown in STATUS", data[4] === 1'b1);
        decide(1'b1, 20, change);
        check("early run of 20 removes 12 + 8 x 8 Ki", change == -76);
        decide(1'b0, 1, change);
        check("a change of sign ends the boost", change == 1);

        previous = accumulator();
        for (int i = 0; i < 100; i++) begin
            early = i[0];
            cycles(1);
        end
        check("alternating decisions cancel", accumulator() == previous);
        read(ADDR_STATUS, data);
        check("no boost while alternating", data[4] === 1'b0);

        // boost fields
        preset(200, 0, STEP_4);
        decide(1'b0, 14, change);
        check("boost step of 4 Ki", change == 12 + 2 * 4);
        write(ADDR_LOCK_CFG, {5'd27, 2'd1, 1'b0});
        decide(1'b1, 1, change);
        decide(1'b1, 18, change);
        check("boost after a run of 16", change == -(15 + 3 * 4));
        preset(200, 0, STEP_1);
        decide(1'b0, 40, change);
        check("boost step field 3 holds Ki", change == 40);

        // ramp step past a run of 48, the preset's own cycle deciding early
        early = 1'b1;
        preset(200, 0, STEP_2);
        decide(1'b0, 60, change);
        check("a run of 60 adds 12 Ki, 36 x 2 Ki and 12 x 16 Ki", change == 12 + 36 * 2 + 12 * 16);
        decide(1'b1, 1, change);
        check("a change of sign ends the ramp step", change == -1);
        early = 1'b0;
        preset(200, 0, STEP_1);
        decide(1'b1, 60, change);
        check("boost step field 3 holds Ki past a run of 48", change == -60);

        // modulator average
        preset(100, 333);
        sum_fine = 0;
        for (int i = 0; i < 1024; i++) begin
            early = i[0];
            cycles(1);
            sum_fine += fine;
        end
        check("modulator average equals accumulator", sum_fine >= 102730 && sum_fine <= 102734);

        preset(7, 0);
        sum_fine = 0;
        for (int i = 0; i < 64; i++) begin
            early = ~i[0];
            cycles(1);
            sum_fine += fine;
        end
        check("integer code gives no dither", sum_fine == 64 * 7 || sum_fine == 64 * 7 - 1);

        // saturation at the top
        preset(511, 1020);
        monotonic = 1'b1;
        early = 1'b0;
        for (int i = 0; i < 40; i++) begin
            previous = accumulator();
            cycles(1);
            if (accumulator() < previous) monotonic = 1'b0;
        end
        check("top end never wraps", monotonic);
        check("accumulator holds at the top", accumulator() == ACC_MAX);
        check("fine holds at 511", fine === 9'd511);

        // saturation at the bottom
        preset(0, 4);
        monotonic = 1'b1;
        early = 1'b1;
        for (int i = 0; i < 40; i++) begin
            previous = accumulator();
            cycles(1);
            if (accumulator() > previous) monotonic = 1'b0;
        end
        check("bottom end never wraps", monotonic);
        check("accumulator holds at zero", accumulator() == 0);
        check("fine holds at 0", fine === 9'd0);

        // prop_en through a restart
        preset(200, 0);
        early = 1'b0;
        cycles(5);
        write(ADDR_CTRL, ENABLE | PRESET | RESTART | N18);
        cycles(1);
        check("restart drops osc_en", osc_en === 1'b0);
        @(negedge ref_clk);
        #1 check("restart drops prop_en on the falling edge", prop_en === 1'b0);
        cycles(1);
        check("restart reloads the preset", accumulator() == 200 << 10);
        check("restart returns to tracking", osc_en === 1'b1);
        @(negedge ref_clk);
        #1 check("prop_en returns on the falling edge", prop_en === 1'b1);
        cycles(1);
        write(ADDR_CTRL, PRESET | N14);
        cycles(1);
        check("disable drops osc_en", osc_en === 1'b0);
        check("18 to 14 passes one cycle at /8", {m7, m9} === 2'b00);
        @(negedge ref_clk);
        #1 check("disable drops prop_en", prop_en === 1'b0);
        cycles(1);
        check("N = 14 sets m7 alone",  {m7, m9} === 2'b10);
        write(ADDR_CTRL, 8'h00);
        cycles(1);
        check("N = 16 sets neither",   {m7, m9} === 2'b00);
        check("status outputs stay low", {lock, lost, cal_fail, search_fail} === 4'b0000);

        check("DAC lines decode the code after every edge", line_edges > 1000 && line_errors == 0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "integral bench failed");
        $finish;
    end

endmodule
