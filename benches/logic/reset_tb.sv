`timescale 1ns/100ps

module reset_tb;
    import code_model::*;

    // inputs, clock and reset all start unknown
    logic        clk;
    logic        rst_n;
    logic        i_s;
    logic [4:0]  i_m;
    logic        q_s;
    logic [4:0]  q_m;
    wire  [11:0] en;
    wire         i_sgn, q_sgn;

    code_logic dut (.*);

    logic [13:0] expected = '0;
    int          unknowns = 0;

    task automatic check(input string step);
        logic [13:0] outputs;
        int wrong;
        outputs = {en, i_sgn, q_sgn};
        wrong = 0;
        for (int bit_index = 0; bit_index < 14; bit_index++)
            if (outputs[bit_index] !== expected[bit_index])
                wrong++;
        if (wrong != 0)
            $display("%0.1f ns, %s: en %b i_sgn %b q_sgn %b, expected en %b i_sgn %b q_sgn %b",
                     $realtime, step, en, i_sgn, q_sgn, expected[13:2], expected[1], expected[0]);
        unknowns += wrong;
    endtask

    task automatic clock_period(input string step);
        #4 clk = 1'b1;
        if (rst_n === 1'b1)
            expected = {cells_enabled(int'(i_m), int'(q_m)), i_s, q_s};
        #1 check(step);
        #4 clk = 1'b0;
        #1 check(step);
    endtask

    initial begin
        #2 rst_n = 1'b0;
        #1 check("reset from unknown state");

        clk = 1'b0;
        #1 check("clock driven low in reset");
        clock_period("clocked in reset, inputs unknown");
        clock_period("clocked in reset, inputs unknown");

        {i_s, i_m, q_s, q_m} = {1'b1, 5'd21, 1'b1, 5'd13};
        #1 check("inputs driven in reset");
        clock_period("clocked in reset, inputs driven");

        #2 rst_n = 1'b1;
        #1 check("reset released");
        clock_period("first period after reset");
        {i_s, i_m, q_s, q_m} = {1'b0, 5'd31, 1'b1, 5'd6};
        clock_period("second period after reset");
        {i_s, i_m, q_s, q_m} = {1'b1, 5'd8, 1'b0, 5'd31};
        clock_period("third period after reset");
        clock_period("fourth period after reset");

        $display("reset test: %0d outputs unknown or wrong", unknowns);
        $finish;
    end

endmodule
