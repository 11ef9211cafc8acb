// Seven-unit feedback DAC. A selected unit adds and an unselected one subtracts VREF/7 of the
// differential level, each weighted by its capacitor's error (the mean of its P and N units).

`timescale 1ns / 1ps

module dac
    import parameters::*;
(
    input  logic [6:0] sel,
    output real        d
);

    real vref;            // VREFP - VREFN
    real error[7];

    initial begin
        vref = required("dac", "dac_vref");
        for (int k = 0; k < 7; k++) error[k] = required("dac", $sformatf("dac_error%0d", k));
    end

    always @* begin
        d = 0.0;
        for (int k = 0; k < 7; k++)
            d = d + (sel[k] ? 1.0 : -1.0) * (1.0 + error[k]) * vref / 7.0;
    end

endmodule
