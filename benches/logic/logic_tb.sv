`timescale 1ns/100ps

module logic_tb;
    import code_model::*;

    localparam logic [31:0] SEED = 32'h2f6e_915d;
    localparam int RANDOM_PERIODS = 4000;

    // a 10 ns period in half-nanosecond slots, rising edge in slot 0
    localparam int SLOTS = 20;
    localparam int FALL = 10;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        i_s = 1'b0;
    logic [4:0]  i_m = '0;
    logic        q_s = 1'b0;
    logic [4:0]  q_m = '0;
    logic [11:0] en;
    logic        i_sgn, q_sgn;

    code_logic dut (.*);

    // model registers
    logic [11:0] expected_en = '0;
    logic        expected_i_sgn = 1'b0;
    logic        expected_q_sgn = 1'b0;
    int          held_i = 0;
    int          held_q = 0;

    int          failures = 0;
    int          checks = 0;
    int          periods = 0;
    int          resets = 0;
    logic [31:0] random_state = SEED;

    function automatic logic [31:0] draw();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic logic [11:0] draw_code();
        logic [31:0] value;
        value = draw();
        return value[11:0];
    endfunction

    // any slot clear of both clock edges, so a reset edge never shares a time step with one
    function automatic int draw_slot();
        int slot;
        slot = int'(draw() % 18);
        return slot < 9 ? slot + 1 : slot + 2;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 10)
            $display("%0.1f ns: %s: en %b i_sgn %b q_sgn %b, model en %b i_sgn %b q_sgn %b (I %0d, Q %0d units)",
                     $realtime, what, en, i_sgn, q_sgn, expected_en, expected_i_sgn, expected_q_sgn,
                     held_i, held_q);
    endtask

    task automatic check();
        checks++;
        if ({en, i_sgn, q_sgn} !== {expected_en, expected_i_sgn, expected_q_sgn})
            fail("outputs differ from the model");
        if (axis_units(en, 1'b0) != held_i)
            fail("I cells do not add up to i_m");
        if (axis_units(en, 1'b1) != held_q)
            fail("Q cells do not add up to q_m");
    endtask

    task automatic clear_model();
        expected_en = '0;
        expected_i_sgn = 1'b0;
        expected_q_sgn = 1'b0;
        held_i = 0;
        held_q = 0;
    endtask

    // outputs are checked 0.2 ns into every slot; slot -1 means no reset edge
    task automatic period(input logic [11:0] code, input int assert_slot, input int release_slot);
        for (int slot = 0; slot < SLOTS; slot++) begin
            if (slot == 0) begin
                clk = 1'b1;
                if (rst_n) begin
                    expected_en = cells_enabled(int'(i_m), int'(q_m));
                    expected_i_sgn = i_s;
                    expected_q_sgn = q_s;
                    held_i = int'(i_m);
                    held_q = int'(q_m);
                end
            end

            if (slot == FALL) begin
                clk = 1'b0;
                {i_s, i_m, q_s, q_m} = code;
            end

            if (slot == assert_slot) begin
                rst_n = 1'b0;
                resets++;
                clear_model();
            end
            if (slot == release_slot)
                rst_n = 1'b1;

            #0.2 check();
            #0.3;
        end
        periods++;
    endtask

    initial begin
        logic [11:0] code;
        int first, second, choice;

        // model against its own table
        for (int magnitude = 0; magnitude < 32; magnitude++) begin
            if ((fill(I_ORDER, magnitude) & Q_CELLS) != '0 || (fill(Q_ORDER, magnitude) & ~Q_CELLS) != '0)
                fail("model puts an axis on the other's cells");
            if (axis_units(fill(I_ORDER, magnitude), 1'b0) != magnitude
                    || axis_units(fill(Q_ORDER, magnitude), 1'b1) != magnitude)
                fail("model misses a magnitude");
        end

        // power-up reset with the clock stopped, then clocked in reset
        #1 rst_n = 1'b0;
        resets++;
        #0.2 check();
        #0.8;
        period(12'hfff, -1, -1);
        period(12'hfff, -1, -1);
        period(12'h000, -1, 3);

        // every code once
        for (int value = 0; value < 4096; value++)
            period(value[11:0], -1, -1);
        period(12'h000, -1, -1);

        // random codes and asynchronous resets
        // A reset starts in about three periods in 64, one of which is a pulse that ends
        // before the next edge, and a held reset lasts about four periods.
        for (int n = 0; n < RANDOM_PERIODS; n++) begin
            code = draw_code();
            first = draw_slot();
            second = draw_slot();
            choice = int'(draw() % 64);
            if (!rst_n)
                period(code, -1, choice < 15 ? first : -1);
            else if (choice == 0 && first != second)
                period(code, first < second ? first : second, first < second ? second : first);
            else if (choice < 3)
                period(code, first, -1);
            else
                period(code, -1, -1);
        end
        period(12'h000, -1, -1);

        $display("%0d checks over %0d periods and %0d resets", checks, periods, resets);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
