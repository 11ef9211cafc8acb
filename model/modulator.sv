// Real-number model of the junrot loop, with the DWA pointer logic of the circuit itself.

`timescale 1ns / 1ps

module modulator (
    input  logic       rstn,
    input  logic       ph1,
    input  logic       ph1_late,
    input  logic       ph2,
    input  logic       latch,
    input  real        u,
    output logic [6:0] t,
    output logic [6:0] sel,
    output real        v1,
    output real        v2
);

    real d;

    integrator1 first  (.rstn, .ph1, .ph2, .u, .d, .v1);
    integrator2 second (.rstn, .ph1(ph1_late), .v1, .v2);
    flash       quantizer (.latch, .u, .v2, .t);
    dwa         pointer (.in({rstn, ph2, t}), .sel);
    dac         feedback (.sel, .d);

endmodule
