// Second integrator on OTA2, realising 2 - z^-1: in phase 1 the non-delayed 4 Cu takes V1 and the
// alternating 2 Cu gives back, with the opposite sign, the V1 that it took a clock before, so
// V2 += a2 (2 V1[n] - V1[n-1]) with a2 = 2 and Cf2 = Cu. OTA2's finite gain leaks V2 and its
// closed-loop time constant leaves part of each step behind.

`timescale 1ns / 1ps

module integrator2
    import parameters::*;
(
    input  logic rstn,
    input  logic ph1,     // end of phase 1 for integrator 2, after integrator 1 has settled
    input  real  v1,
    output real  v2
);

    real a2;              // 2 Cu/Cf2
    real gain;            // OTA2's DC gain
    real tau;             // closed-loop time constant in phase 1
    real t1;              // phase 1, s
    real v1_last;         // what the alternating capacitors hold

    initial begin
        a2      = required("integrator2", "i2_a2");
        gain    = required("integrator2", "i2_gain");
        tau     = required("integrator2", "i2_tau");
        t1      = required("integrator2", "i2_t1");
        v2      = 0.0;
        v1_last = 0.0;
    end

    // 6 Cu of sampling capacitors on Cf2 set the feedback factor in phase 1
    function automatic real step_to(input real v, input real x);
        real loss, target;
        loss   = 1.0 + (1.0 + 3.0 * a2) / gain;
        target = v * (1.0 + 1.0 / gain) / loss + a2 * x / loss;
        return target - (target - v) * $exp(-t1 / tau);
    endfunction

    always @(negedge ph1) begin
        if (rstn) v2 <= step_to(v2, 2.0 * v1 - v1_last);
        v1_last <= v1;
    end

    always @(negedge rstn) v2 <= 0.0;

endmodule
