// DWA pointer logic for a loop run that continues from a saved state.
//
// A bench-side wrapper, not part of the IP: it instantiates rtl/dwa.sv unchanged and starts its
// register from the pointer and selection that the run before it ended with, which junrot.loop
// passes as parameters (iverilog -P). The register then runs as in any other loop run.

`timescale 1ns / 1ps

module dwa_resume #(
    parameter int POINTER = 0,
    parameter int SEL = 0
) (
    input  logic [8:0] in,   // {RSTN, PH2, T[6:0]}
    output logic [6:0] sel
);

    dwa core (.in(in), .sel(sel));

    initial begin
        core.pointer = 3'(POINTER);
        core.sel     = 7'(SEL);
    end

endmodule
