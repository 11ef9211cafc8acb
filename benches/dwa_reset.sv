// Reset test of the DWA pointer logic: every output bit must be 0 or 1 from the fall of RSTN on.

`timescale 1ns / 1ps

module dwa_reset;

    localparam real PERIOD = 100.0;
    localparam int SEED = 7;

    // every input unknown at power-up
    logic       rstn = 1'bx;
    logic       ph2 = 1'bx;
    logic [6:0] code = 'x;
    logic [6:0] sel;

    dwa dut (.in({rstn, ph2, code}), .sel(sel));

    int checks = 0;
    int unknown = 0;
    int seed = SEED;
    bit watching = 1'b0;

    // sample sel every 5 ns once RSTN has fallen
    always #5
        if (watching) begin
            checks++;
            foreach (sel[i])
                if (sel[i] !== 1'b0 && sel[i] !== 1'b1) begin
                    unknown++;
                    $display("unknown at %0t ns: sel[%0d] = %b (RSTN %b, PH2 %b, T %b)",
                             $realtime, i, sel[i], rstn, ph2, code);
                end
        end

    task automatic clock(logic [6:0] value);
        #(PERIOD / 4) code = value;
        #(PERIOD / 4) ph2 = 1'b1;
        #(PERIOD / 4) ph2 = 1'b0;
        #(PERIOD / 4);
    endtask

    initial begin
        // RSTN falls while PH2 and T are still unknown
        #(PERIOD / 3) rstn = 1'b0;
        #1 watching = 1'b1;

        // PH2 comes up unknown, then low; the first reset clock still has an unknown code
        #(PERIOD / 3) ph2 = 1'b0;
        clock('x);
        clock(7'b0000111);

        // release between edges, then random codes with bubbles
        #(PERIOD / 4) rstn = 1'b1;
        repeat (100)
            clock(7'($random(seed)));

        $display("dwa_reset checks %0d", checks);
        $display("dwa_reset unknown %0d", unknown);
        $finish;
    end

endmodule
