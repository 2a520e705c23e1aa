// Reset test of the capture latches

`timescale 1ns/1ps

module tb_ctrl_reset;

    logic clk = 1, rst_n = 0;
    logic a_ce = 0, a_we = 0, b_ce = 0, rwl_a = 0, rwl_b = 0, we_en = 0;
    logic [3:0] a_addr = 0, b_addr = 0;
    logic a_ce_q, a_we_q, b_ce_q, lat_open;
    logic [3:0] a_addr_q, b_addr_q;
    int unknown = 0;
    int samples = 0;
    int seed = 7;

    rf_ctrl dut (.*);

    always #5 clk = ~clk;

    // Count every output bit that is X or Z
    task automatic sample(string phase);
        logic [12:0] outputs;
        outputs = {a_ce_q, a_we_q, a_addr_q, b_ce_q, b_addr_q, lat_open};
        samples++;
        for (int index = 0; index < 13; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown++;
                if (unknown <= 10)
                    $display("FAIL %s at %0t: output bit %0d is %b", phase, $time, index, outputs[index]);
            end
    endtask

    // replica word lines and write enable follow the clock as the clock generators drive them
    always @(posedge clk) begin
        #0.4 rwl_a = a_ce_q; rwl_b = b_ce_q;
        we_en = a_ce_q & a_we_q;
    end
    always @(negedge clk) begin
        #0.3 rwl_a = 0; rwl_b = 0; we_en = 0;
    end

    initial begin
        void'($urandom(seed));

        // The clock starts high, so the latches are closed and only the reset defines them
        {a_ce, a_we, b_ce, a_addr, b_addr} = $urandom;
        #1 sample("in reset, latches closed");

        // reset held over several edges with defined inputs
        repeat (4) begin
            @(negedge clk);
            {a_ce, a_we, b_ce, a_addr, b_addr} = $urandom;
            #1 sample("in reset");
            @(posedge clk);
            #1 sample("in reset");
        end

        // release and run with defined inputs
        @(negedge clk);
        #1 rst_n = 1;
        repeat (20) begin
            @(posedge clk);
            #0.5 {a_ce, a_we, b_ce, a_addr, b_addr} = $urandom;
            #1 sample("after reset");
            @(negedge clk);
            #1 sample("after reset");
        end

        $display("reset test: %0d samples of 13 outputs", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
