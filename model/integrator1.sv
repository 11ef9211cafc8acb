// First integrator on OTA1. Each phase connects one seven-unit array to the summing node: the DAC
// array in phase 1 and the input array in phase 2, so V1 follows V1 += a1 (U - D) with a1 = 2 Cs/Cf.
// Charge conservation with OTA1's finite gain A(V1) gives a leak and a gain error every phase; OTA1
// then slews and settles linearly, and what is left at the end of the phase stays as an error.

`timescale 1ns / 1ps

module integrator1
    import parameters::*;
(
    input  logic rstn,
    input  logic ph1,
    input  logic ph2,
    input  real  u,       // differential input with its input-referred noise, held at the end of phase 1
    input  real  d,       // DAC level of the selection
    output real  v1
);

    localparam int MAX_POINTS = 32;

    real a1;              // 2 Cs/Cf, as the extracted arrays realise it
    real cs;              // one array over Cf
    real cp;              // summing-node parasitic over Cf
    real tau;             // closed-loop time constant in either phase
    real slew;            // differential slew rate, V/s
    real t1, t2;          // time left for integration in phase 1 and phase 2, s
    real gain_v[MAX_POINTS], gain[MAX_POINTS];
    int  points;
    real u_held;

    initial begin
        a1     = required("integrator1", "i1_a1");
        cs     = required("integrator1", "i1_cs");
        cp     = required("integrator1", "i1_cp");
        tau    = required("integrator1", "i1_tau");
        slew   = required("integrator1", "i1_slew");
        t1     = required("integrator1", "i1_t1");
        t2     = required("integrator1", "i1_t2");
        points = int'(required("integrator1", "i1_points"));
        if (points < 2 || points > MAX_POINTS) begin
            $display("integrator1: %0d gain points", points);
            $fatal(1);
        end
        for (int k = 0; k < points; k++) begin
            gain_v[k] = required("integrator1", $sformatf("i1_gain_v%0d", k));
            gain[k]   = required("integrator1", $sformatf("i1_gain%0d", k));
        end
        v1 = 0.0;
    end

    // OTA1's DC gain at the output V, linear between the measured points and held beyond them
    function automatic real dc_gain(input real v);
        if (v <= gain_v[0]) return gain[0];
        for (int k = 1; k < points; k++)
            if (v <= gain_v[k])
                return gain[k - 1] + (gain[k] - gain[k - 1]) * (v - gain_v[k - 1]) / (gain_v[k] - gain_v[k - 1]);
        return gain[points - 1];
    endfunction

    // what is left of a step after time t: slewing at first, then an exponential tail
    function automatic real residue(input real step, input real t);
        real size, t_slew;
        size = (step < 0.0) ? -step : step;
        if (size <= slew * tau) return step * $exp(-t / tau);
        t_slew = size / slew - tau;
        if (t <= t_slew) return step * (1.0 - slew * t / size);
        return step / size * slew * tau * $exp(-(t - t_slew) / tau);
    endfunction

    // one array's charge onto Cf: x is the array's bottom-plate step in units of its ideal share
    function automatic real transfer(input real v, input real x, input real t);
        real a, loss, target;
        a      = dc_gain(v);
        loss   = 1.0 + (1.0 + cp + cs) / a;
        target = v * (1.0 + (1.0 + cp) / a) / loss + a1 * x / loss;
        return target - residue(target - v, t);
    endfunction

    // phase 1: the DAC array, while the input array samples U
    always @(negedge ph1) begin
        u_held <= u;
        if (rstn) v1 <= transfer(v1, -d, t1);
    end

    // phase 2: the input array
    always @(negedge ph2) if (rstn) v1 <= transfer(v1, u_held, t2);

    // reset ties the outputs to VCM
    always @(negedge rstn) v1 <= 0.0;

endmodule
