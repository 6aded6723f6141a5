`timescale 1ns/100ps

package code_model;

    // cells in en bit order: u0 to u5, bi4 bi2 bi1, bq4 bq2 bq1
    localparam int CELLS = 12;
    localparam logic [4*CELLS-1:0] UNITS = {
        4'd1, 4'd2, 4'd4,
        4'd1, 4'd2, 4'd4,
        4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8
    };
    localparam logic [CELLS-1:0] Q_CELLS = 12'b1110_0011_1000;

    // fill order of each axis, first cell in the low nibble
    localparam logic [23:0] I_ORDER = {4'd8, 4'd7, 4'd6, 4'd2, 4'd1, 4'd0};
    localparam logic [23:0] Q_ORDER = {4'd11, 4'd10, 4'd9, 4'd3, 4'd4, 4'd5};

    function automatic int units(input int cell_index);
        return int'(UNITS[4*cell_index +: 4]);
    endfunction

    // take each cell in turn while it still fits in what is left
    function automatic logic [CELLS-1:0] fill(input logic [23:0] order, input int magnitude);
        logic [CELLS-1:0] cells;
        int rest;
        int cell_index;
        cells = '0;
        rest = magnitude;
        for (int k = 0; k < 6; k++) begin
            cell_index = int'(order[4*k +: 4]);
            if (units(cell_index) <= rest) begin
                cells[cell_index] = 1'b1;
                rest -= units(cell_index);
            end
        end
        return cells;
    endfunction

    function automatic logic [CELLS-1:0] cells_enabled(input int i_magnitude, input int q_magnitude);
        return fill(I_ORDER, i_magnitude) | fill(Q_ORDER, q_magnitude);
    endfunction

    // units switched on by one axis's own cells
    function automatic int axis_units(input logic [CELLS-1:0] en, input logic q_axis);
        int sum;
        sum = 0;
        for (int cell_index = 0; cell_index < CELLS; cell_index++)
            if (en[cell_index] === 1'b1 && Q_CELLS[cell_index] == q_axis)
                sum += units(cell_index);
        return sum;
    endfunction

endpackage
