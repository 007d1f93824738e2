// ---------------------------------------------------------------------------
// watchlock_counter.sv    divided clock count in reference windows
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module watchlock_counter (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       restart,
    output logic       window_end,
    output logic [8:0] window_count
);

    function automatic logic [8:0] to_binary(input logic [8:0] gray);
        logic [8:0] binary;
        binary[8] = gray[8];
        for (int k = 7; k >= 0; k--)
            binary[k] = binary[k + 1] ^ gray[k];
        return binary;
    endfunction

    function automatic logic [8:0] to_gray(input logic [8:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // ------------------------------------------------------------------
    // div_clk domain
    // ------------------------------------------------------------------

    // The counter leaves reset on div_clk edges of its own, so its first
    // count after reset is never a half-released mix of old and new bits.
    logic [1:0] div_reset;
    logic       div_reset_n;
    logic [8:0] gray;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            div_reset <= 2'b00;
        else
            div_reset <= {div_reset[0], 1'b1};
    end

    assign div_reset_n = div_reset[1];

    always_ff @(posedge div_clk or negedge div_reset_n) begin
        if (!div_reset_n)
            gray <= '0;
        else
            gray <= to_gray(to_binary(gray) + 9'd1);
    end

    // ------------------------------------------------------------------
    // Synchroniser into ref_clk
    // ------------------------------------------------------------------

    // The first stage samples on the falling edge, half a reference cycle
    // away from the counter's steps once the loop is locked.
    logic [8:0] gray_fall;
    logic [8:0] gray_sync;

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            gray_fall <= '0;
        else
            gray_fall <= gray;
    end

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            gray_sync <= '0;
        else
            gray_sync <= gray_fall;
    end

    // ------------------------------------------------------------------
    // Windows of 128 reference cycles
    // ------------------------------------------------------------------

    logic [6:0] timer;
    logic [8:0] position;
    logic [8:0] snapshot;

    assign position     = to_binary(gray_sync);
    assign window_end   = (timer == 7'd127);
    assign window_count = position - snapshot;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            timer    <= '0;
            snapshot <= '0;
        end else if (restart) begin
            timer    <= '0;
            snapshot <= position;
        end else begin
            timer <= timer + 7'd1;
            if (window_end)
                snapshot <= position;
        end
    end

endmodule
