// Register-file capture latches and latch enable

module rf_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       a_ce,
    input  logic       a_we,
    input  logic [3:0] a_addr,
    input  logic       b_ce,
    input  logic [3:0] b_addr,
    input  logic       rwl_a,
    input  logic       rwl_b,
    input  logic       we_en,
    output logic       a_ce_q,
    output logic       a_we_q,
    output logic [3:0] a_addr_q,
    output logic       b_ce_q,
    output logic [3:0] b_addr_q,
    output logic       lat_open
);

    logic open;

    // Reopen only after CLK has fallen and both replica word lines and write enable are low
    assign open = ~(clk | we_en | rwl_a | rwl_b);

    // Open the columns' data latches only for a write, to spare their clock load in reads
    assign lat_open = open & a_we;

    // Capture while open, clear on reset
    always_latch begin
        if (!rst_n) begin
            a_ce_q   <= 1'b0;
            a_we_q   <= 1'b0;
            a_addr_q <= 4'd0;
            b_ce_q   <= 1'b0;
            b_addr_q <= 4'd0;
        end else if (open) begin
            a_ce_q   <= a_ce;
            a_we_q   <= a_we;
            a_addr_q <= a_addr;
            b_ce_q   <= b_ce;
            b_addr_q <= b_addr;
        end
    end

endmodule
