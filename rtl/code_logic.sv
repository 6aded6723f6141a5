module code_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        i_s,
    input  logic [4:0]  i_m,
    input  logic        q_s,
    input  logic [4:0]  q_m,
    output logic [11:0] en,
    output logic        i_sgn,
    output logic        q_sgn
);

    localparam int AXIS_UNARY_CELLS = 3;

    logic [1:0]  i_unary, q_unary;
    logic [2:0]  i_binary, q_binary;
    logic [11:0] en_next;

    assign i_unary  = i_m[4:3];
    assign i_binary = i_m[2:0];
    assign q_unary  = q_m[4:3];
    assign q_binary = q_m[2:0];

    // a magnitude needs at most three unary cells, so I counts up from u0 and
    // Q down from u5 and they never meet: u0 to u2 are always I's, u3 to u5 Q's
    always_comb begin
        for (int k = 0; k < AXIS_UNARY_CELLS; k++) begin
            en_next[k]     = k < i_unary;
            en_next[5 - k] = k < q_unary;
        end

        // binary cells, msb first
        for (int k = 0; k < 3; k++) begin
            en_next[6 + k] = i_binary[2 - k];
            en_next[9 + k] = q_binary[2 - k];
        end
    end

    // one sign register an axis: an idle cell ignores its sign
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en    <= '0;
            i_sgn <= 1'b0;
            q_sgn <= 1'b0;
        end else begin
            en    <= en_next;
            i_sgn <= i_s;
            q_sgn <= q_s;
        end
    end

endmodule
