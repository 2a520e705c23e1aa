// Self-checking testbench of the register-file model

`timescale 1ns/1ps

module tb_regfile;

    localparam real PERIOD = 10.0;
    localparam real INPUT_DELAY = 0.5;
    localparam real SAMPLE = 4.0;
    localparam real LATE = 0.03;

    logic CLK = 0, RST_N = 0, A_CE = 0, A_WE = 0, B_CE = 0;
    logic [3:0] A_ADDR = 0, B_ADDR = 0;
    logic [31:0] A_DIN = 0;
    wire [31:0] A_DOUT, B_DOUT;

    rf_regfile #(
`include "params_tt.svh"
    ) dut (.*);

    logic [31:0] reference [0:15];
    logic [31:0] expect_a = 'x, expect_b = 'x;
    int failures = 0;
    int checks = 0;
    int cycles = 0;
    int seed = 1;

    always #(PERIOD / 2) CLK = ~CLK;

    task automatic check(string port, logic [31:0] seen, logic [31:0] wanted, int cycle, string when);
        checks++;
        if (seen !== wanted) begin
            failures++;
            if (failures <= 20)
                $display("FAIL cycle %0d %s: port %s reads %h, expected %h", cycle, when, port, seen, wanted);
        end
    endtask

    // Update the reference at the edge, as the macro does
    task automatic expect_edge(bit a_ce, bit a_we, logic [3:0] a_addr, logic [31:0] a_din,
                               bit b_ce, logic [3:0] b_addr);
        logic [31:0] old;
        if (RST_N !== 1'b1)
            return;
        old = reference[a_addr];
        if (b_ce) begin
            if (a_ce && a_we && a_addr == b_addr)
                for (int bit_index = 0; bit_index < 32; bit_index++)
                    expect_b[bit_index] = (old[bit_index] === a_din[bit_index]) ? old[bit_index] : 1'bx;
            else
                expect_b = reference[b_addr];
        end
        if (a_ce && !a_we)
            expect_a = reference[a_addr];
        if (a_ce && a_we)
            reference[a_addr] = a_din;
    endtask

    // Check both ports at the sample and just before the next edge
    task automatic check_cycle(int cycle, logic [31:0] wanted_a, logic [31:0] wanted_b, real elapsed);
        #(SAMPLE - elapsed);
        check("A", A_DOUT, wanted_a, cycle, "at the sample");
        check("B", B_DOUT, wanted_b, cycle, "at the sample");
        #(PERIOD - SAMPLE - 0.1);
        check("A", A_DOUT, wanted_a, cycle, "before the next edge");
        check("B", B_DOUT, wanted_b, cycle, "before the next edge");
    endtask

    // One cycle: inputs set INPUT_DELAY after the edge before it, checks left running
    task automatic access(bit a_ce, bit a_we, logic [3:0] a_addr, logic [31:0] a_din,
                          bit b_ce, logic [3:0] b_addr);
        A_CE = a_ce; A_WE = a_we; A_ADDR = a_addr; A_DIN = a_din;
        B_CE = b_ce; B_ADDR = b_addr;
        @(posedge CLK);
        cycles++;
        expect_edge(a_ce, a_we, a_addr, a_din, b_ce, b_addr);
        fork
            check_cycle(cycles, expect_a, expect_b, 0.0);
        join_none
        #(INPUT_DELAY);
    endtask

    // A read on port A whose address moves LATE before or after the edge
    task automatic late_address(logic [3:0] row, bit after_edge);
        A_CE = 1; A_WE = 0; B_CE = 0;
        A_ADDR = after_edge ? row : ~row;
        #(PERIOD - INPUT_DELAY - LATE);
        if (!after_edge) A_ADDR = row;
        @(posedge CLK);
        cycles++;
        #(LATE);
        if (after_edge) A_ADDR = ~row;
        expect_a = 'x;
        fork
            check_cycle(cycles, expect_a, expect_b, LATE);
        join_none
        #(INPUT_DELAY - LATE);
    endtask

    task automatic random_traffic(int count);
        for (int index = 0; index < count; index++)
            access($urandom % 8 != 0, $urandom % 2, $urandom % 16, $urandom,
                   $urandom % 8 != 0, $urandom % 16);
    endtask

    // March C- on port A, port B reading the row that port A used a cycle earlier
    task automatic march_element(bit up, bit read, logic [31:0] read_data, bit write, logic [31:0] write_data,
                                 inout logic [3:0] previous);
        for (int step = 0; step < 16; step++) begin
            logic [3:0] row;
            row = up ? step : 15 - step;
            if (read) begin
                if (reference[row] !== read_data) begin
                    failures++;
                    $display("FAIL march expects %h in row %0d, the reference holds %h", read_data, row, reference[row]);
                end
                access(1, 0, row, 0, 1, previous);
                previous = row;
            end
            if (write) begin
                access(1, 1, row, write_data, 1, previous);
                previous = row;
            end
        end
    endtask

    task automatic march();
        logic [3:0] previous = 0;
        march_element(1, 0, 0, 1, 32'h0000_0000, previous);
        march_element(1, 1, 32'h0000_0000, 1, 32'hffff_ffff, previous);
        march_element(1, 1, 32'hffff_ffff, 1, 32'h0000_0000, previous);
        march_element(0, 1, 32'h0000_0000, 1, 32'hffff_ffff, previous);
        march_element(0, 1, 32'hffff_ffff, 1, 32'h0000_0000, previous);
        march_element(0, 1, 32'h0000_0000, 0, 0, previous);
    endtask

    task automatic directed();
        // fill, read back on both ports, both ports on one row
        for (int row = 0; row < 16; row++)
            access(1, 1, row, {8{row[3:0]}} ^ 32'h5a5a_a5a5, 0, 0);
        for (int row = 0; row < 16; row++)
            access(1, 0, row, 0, 1, 15 - row);
        access(1, 0, 7, 0, 1, 7);

        // same word: port B sees unknown bits where they change, then the new word
        access(1, 1, 3, 32'hffff_0000, 1, 3);
        access(1, 0, 4, 0, 1, 3);
        access(1, 1, 3, 32'hffff_0000, 1, 3);
        access(0, 0, 0, 0, 1, 3);

        // idle cycles hold the outputs
        access(0, 0, 9, 0, 0, 9);
        access(0, 1, 9, 32'hdead_beef, 0, 9);
        access(1, 0, 9, 0, 1, 9);

        // reset in the middle, after an idle cycle: no access while it is low
        access(0, 0, 0, 0, 0, 0);
        RST_N = 0;
        access(1, 1, 5, 32'h1234_5678, 1, 5);
        access(1, 0, 6, 0, 1, 6);
        RST_N = 1;
        access(1, 0, 5, 0, 1, 5);

        // inputs moved inside the setup and hold windows give unknown outputs
        late_address(2, 0);
        access(1, 0, 2, 0, 0, 0);
        late_address(2, 1);
        access(1, 0, 2, 0, 0, 0);
    endtask

    initial begin
        string mode;
        int count;
        for (int row = 0; row < 16; row++)
            reference[row] = 'x;
        if (!$value$plusargs("mode=%s", mode)) mode = "bench";
        if (!$value$plusargs("cycles=%d", count)) count = 2000;
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));

        @(posedge CLK);
        #(INPUT_DELAY);
        RST_N = 1;
        $display("running %s", mode);
        if (mode == "march") begin
            march();
        end else if (mode == "traffic") begin
            for (int row = 0; row < 16; row++)
                access(1, 1, row, $urandom, 0, 0);
            random_traffic(count);
        end else begin
            directed();
            random_traffic(count);
        end
        #(PERIOD);
        $display("%s: %0d cycles, %0d checks", mode, cycles, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
