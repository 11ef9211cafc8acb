// DWA pointer logic for a loop run that continues from a saved state.
//
// A bench-side wrapper, not part of the IP: it instantiates rtl/dwa.sv unchanged and starts its
// register from the pointer and selection that the run before it ended with, which junrot.loop
// passes as parameters (iverilog -P). The register then runs as in any other loop run.

`timescale 1ns / 1ps

module dwa_resume #(
    parameter int POINTER = 0,
    parameter int SEL = 0,
    parameter int PH2_HIGH = 0
) (
    input  logic [8:0] in,   // {RSTN, PH2, T[6:0]}
    output logic [6:0] sel
);

    // A run that starts while PH2 is high sees its input bridge rise at the start. That is no
    // edge of the loop's, so PH2 reaches the register only after it has been seen high and then
    // low; the input's first value at time 0 counts as neither.
    logic armed = (PH2_HIGH == 0);
    logic seen_high = 1'b0;

    always @(posedge in[7])
        seen_high <= 1'b1;

    always @(negedge in[7])
        if (seen_high)
            armed <= 1'b1;

    dwa core (.in({in[8], in[7] & armed, in[6:0]}), .sel(sel));

    initial begin
        core.pointer = 3'(POINTER);
        core.sel     = 7'(SEL);
    end

endmodule
