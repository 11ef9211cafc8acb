// Passive adder and seven comparators. In phase 1 the adder forms Y = g (U + w V2) / (1 + w) with
// w = 2, and at the rise of LATCH each comparator compares Y with its tap pair. The trip points
// come on U from the flash bench (adder gain, ladder and systematic offsets included), and a
// random offset at each comparator's inputs is added on top.

`timescale 1ns / 1ps

module flash
    import parameters::*;
(
    input  logic       latch,
    input  real        u,
    input  real        v2,
    output logic [6:0] t
);

    localparam real W = 2.0;

    real gain;            // adder gain with the comparators' load
    real trip[7];         // trip points on U, V2 at rest
    real offset[7];       // random offsets at the comparator inputs
    real y;

    initial begin
        gain = required("flash", "fl_gain");
        for (int k = 0; k < 7; k++) begin
            trip[k]   = required("flash", $sformatf("fl_trip%0d", k));
            offset[k] = required("flash", $sformatf("fl_offset%0d", k));
        end
        t = '0;
    end

    always @(posedge latch) begin
        y = gain * (u + W * v2) / (1.0 + W);
        for (int k = 0; k < 7; k++)
            t[k] <= (y - offset[k] > gain * trip[k] / (1.0 + W));
    end

endmodule
