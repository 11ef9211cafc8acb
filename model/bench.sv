// Drives the model with the bench's phases and records the thermometer code at every rise of PH2
// from the release of RSTN on, as `# junrot codes clocks=N` followed by one count of ones a line.

`timescale 1ns / 1ps

module bench;

    // One clock is 16 steps of model time: PH1 from 0 to 4, LATCH from 6, PH2 from 8 to 12. The
    // settling times are the model's parameters, so the steps only order the events. Integrator 2
    // ends phase 1 on PH1's fall like integrator 1, one step later in the model so that it takes
    // V1's final value.
    localparam int PERIOD = 16;

    logic       rstn, ph1 = 1'b0, ph1_late = 1'b0, ph2 = 1'b0, latch = 1'b0;
    real        u = 0.0, vdiff;
    logic [6:0] t, sel;
    real        v1, v2, v1_peak = 0.0, v2_peak = 0.0;
    int         clocks, file, noise_file, count;
    string      codes_path, noise_path;
    real        noise;
    bit         noisy;

    modulator dut (.rstn, .ph1, .ph1_late, .ph2, .latch, .u, .t, .sel, .v1, .v2);

    function automatic int ones(input logic [6:0] code);
        int n = 0;
        for (int k = 0; k < 7; k++) n += int'(code[k]);
        return n;
    endfunction

    // the next input: the DC level plus, when a noise file is given, this clock's input-referred noise
    task automatic next_input();
        u = vdiff;
        if (noisy) begin
            if ($fscanf(noise_file, "%f", noise) != 1) begin
                $display("bench: the noise file %s ends early", noise_path);
                $fatal(1);
            end
            u = vdiff + noise;
        end
    endtask

    task automatic one_clock(input bit releasing);
        next_input();
        ph1 = 1'b1;
        #4 ph1 = 1'b0;
        #1 ph1_late = 1'b0;
        #1 latch = 1'b1;
        #1 if (releasing) rstn = 1'b1;
        #1 ph2 = 1'b1;
        $fdisplay(file, "%0d", ones(t));
        #4 ph2 = 1'b0;
        #2 latch = 1'b0;
        #2;
    endtask

    always @(posedge ph1) #1 ph1_late = 1'b1;

    initial begin
        if (!$value$plusargs("clocks=%d", clocks) || clocks < 1) begin
            $display("bench: +clocks is missing");
            $fatal(1);
        end
        if (!$value$plusargs("vdiff=%f", vdiff)) begin
            $display("bench: +vdiff is missing");
            $fatal(1);
        end
        if (!$value$plusargs("codes=%s", codes_path)) begin
            $display("bench: +codes is missing");
            $fatal(1);
        end
        noisy = $value$plusargs("noise=%s", noise_path);
        if (noisy) begin
            noise_file = $fopen(noise_path, "r");
            if (noise_file == 0) begin
                $display("bench: can't open %s", noise_path);
                $fatal(1);
            end
        end
        file = $fopen(codes_path, "w");
        if (file == 0) begin
            $display("bench: can't write %s", codes_path);
            $fatal(1);
        end
        $fdisplay(file, "# junrot codes clocks=%0d", clocks);

        // from unknown to low, an edge that clears the pointer
        rstn = 1'b0;
        #1;

        // RSTN is released T/64 before PH2 rises, so the first code is decided under reset
        one_clock(1'b1);
        for (count = 1; count < clocks; count++) begin
            one_clock(1'b0);
            if ((v1 < 0.0 ? -v1 : v1) > v1_peak) v1_peak = (v1 < 0.0 ? -v1 : v1);
            if ((v2 < 0.0 ? -v2 : v2) > v2_peak) v2_peak = (v2 < 0.0 ? -v2 : v2);
        end
        $fclose(file);
        $display("v1_peak_mv = %.4f", v1_peak * 1e3);
        $display("v2_peak_mv = %.4f", v2_peak * 1e3);
        $finish;
    end

endmodule
