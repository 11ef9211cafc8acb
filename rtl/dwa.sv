// Data-weighted averaging pointer for the seven-unit feedback DAC.
// At every rising edge of PH2 the number of ones n in the comparator
// thermometer selects n units starting at the pointer, wrapping after unit 6,
// and the pointer then moves on by n. RSTN low clears the pointer and the
// selection at once, so the DAC never sees an unknown selection.

`timescale 1ns / 1ps

module dwa (
    input  logic [8:0] in,   // {RSTN, PH2, T[6:0]}
    output logic [6:0] sel
);

    localparam int UNITS = 7;

    logic                     rstn, ph2;
    logic [UNITS-1:0]         thermometer;
    logic [2:0]               count;
    logic [2:0]               pointer;
    logic [3:0]               sum;
    logic [2*UNITS-1:0]       window;

    assign {rstn, ph2, thermometer} = in;

    // number of ones, so a bubble still counts every unit it asks for
    always_comb begin
        count = '0;
        for (int i = 0; i < UNITS; i++)
            count = count + 3'(thermometer[i]);
    end

    // n units from the pointer, wrapped
    assign window = {{UNITS{1'b0}}, UNITS'((1 << count) - 1)} << pointer;
    assign sum    = pointer + count;

    always_ff @(posedge ph2 or negedge rstn) begin
        if (!rstn) begin
            pointer <= '0;
            sel     <= '0;
        end else begin
            sel     <= window[UNITS-1:0] | window[2*UNITS-1:UNITS];
            pointer <= (sum >= 4'(UNITS)) ? 3'(sum - 4'(UNITS)) : sum[2:0];
        end
    end

endmodule
