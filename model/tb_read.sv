// Model read of the model bench

`timescale 1ns/1ps

module tb_read;

    localparam real FIRST_EDGE = 2.5;
    localparam int ROW = 15;

    logic CLK = 0, RST_N = 0, A_CE = 0, A_WE = 0, B_CE = 0;
    logic [3:0] A_ADDR = 0, B_ADDR = 0;
    logic [31:0] A_DIN = 0;
    wire [31:0] A_DOUT, B_DOUT;

    rf_regfile #(
`include "corner_params.svh"
    ) dut (.*);

    function automatic logic [31:0] checkerboard(int row);
        for (int bit_index = 0; bit_index < 32; bit_index++)
            checkerboard[bit_index] = (row + bit_index) % 2;
    endfunction

    logic [31:0] expected;
    real changed [0:63];
    real slowest;
    int wrong;

    // preload, outputs at the complement
    initial begin
        for (int row = 0; row < 16; row++)
            dut.mem[row] = checkerboard(row);
        expected = checkerboard(ROW);
        dut.A_DOUT = ~checkerboard(ROW);
        dut.B_DOUT = ~checkerboard(ROW);
        for (int index = 0; index < 64; index++)
            changed[index] = -1.0;
    end

    // record each output's last change
    always @(A_DOUT)
        for (int bit_index = 0; bit_index < 32; bit_index++)
            if (A_DOUT[bit_index] === expected[bit_index] && changed[bit_index] < 0)
                changed[bit_index] = $realtime;
    always @(B_DOUT)
        for (int bit_index = 0; bit_index < 32; bit_index++)
            if (B_DOUT[bit_index] === expected[bit_index] && changed[32 + bit_index] < 0)
                changed[32 + bit_index] = $realtime;

    // one read of row 15 on both ports
    initial begin
        #1.0 RST_N = 1;
        #0.5 {A_CE, B_CE} = 2'b11;
        A_ADDR = ROW;
        B_ADDR = ROW;
        #(FIRST_EDGE - 1.5) CLK = 1;
        #4.5;
        slowest = 0.0;
        wrong = 0;
        for (int index = 0; index < 64; index++)
            if (changed[index] < 0)
                wrong++;
            else if (changed[index] - FIRST_EDGE > slowest)
                slowest = changed[index] - FIRST_EDGE;
        $display("model outputs wrong or unknown: %0d", wrong);
        if (wrong)
            $display("model_read_ns = nan");
        else
            $display("model_read_ns = %.6f", slowest);
        $finish;
    end

endmodule
