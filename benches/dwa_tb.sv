// Self-checking bench of the DWA pointer logic against a reference model of its own.

`timescale 1ns / 1ps

module dwa_tb;

    localparam int UNITS = 7;
    localparam real PERIOD = 100.0;
    localparam int SEED = 20261224;

    logic       rstn;
    logic       ph2 = 1'b0;
    logic [6:0] code = '0;
    logic [6:0] sel;

    dwa dut (.in({rstn, ph2, code}), .sel(sel));

    // reference model: a pointer and the units it selected last
    int         model_pointer = 0;
    logic [6:0] model_sel = '0;

    int checks = 0;
    int failures = 0;
    int seed = SEED;
    bit covered [UNITS][UNITS + 1];

    function automatic int ones(logic [6:0] value);
        int total = 0;
        foreach (value[i])
            if (value[i] === 1'b1)
                total++;
        return total;
    endfunction

    // the model walks unit by unit instead of shifting a mask
    function automatic void model_edge(logic [6:0] value);
        int count = ones(value);
        int unit = model_pointer;
        if (rstn !== 1'b1)
            return;
        covered[model_pointer][count] = 1'b1;
        model_sel = '0;
        repeat (count) begin
            model_sel[unit] = 1'b1;
            unit = (unit == UNITS - 1) ? 0 : unit + 1;
        end
        model_pointer = unit;
    endfunction

    function automatic void model_reset();
        model_pointer = 0;
        model_sel = '0;
    endfunction

    task automatic check(string what);
        checks++;
        if (sel !== model_sel) begin
            failures++;
            $display("mismatch at %0t ns, %s: code %b, pointer %0d, expected sel %b, got %b",
                     $realtime, what, code, model_pointer, model_sel, sel);
        end
    endtask

    // One clock: the code settles while PH2 is low, the rising edge takes it, and sel is checked
    // just after the edge and again just before the next one.
    task automatic clock(logic [6:0] value);
        #(PERIOD / 4) code = value;
        #(PERIOD / 4) ph2 = 1'b1;
        model_edge(value);
        #1 check("after the edge");
        #(PERIOD / 4 - 1) ph2 = 1'b0;
        #(PERIOD / 4 - 1) check("before the next edge");
        #1;
    endtask

    function automatic logic [6:0] thermometer(int count);
        return 7'((1 << count) - 1);
    endfunction

    function automatic logic [6:0] random_code();
        return thermometer($unsigned($random(seed)) % (UNITS + 1));
    endfunction

    task automatic release_reset();
        #(PERIOD / 8) rstn = 1'b1;
        #1 check("after the release");
    endtask

    initial begin
        // power-up reset over two clocks; RSTN starts unknown, as the register only sees its fall
        #5 rstn = 1'b0;
        #1 check("in reset");
        clock(thermometer(3));
        #1 check("after a clock in reset");
        release_reset();

        // every code in order, four rounds, so the pointer wraps from every start
        repeat (4)
            for (int count = 0; count <= UNITS; count++)
                clock(thermometer(count));

        // random codes
        repeat (400)
            clock(random_code());

        // bubbles: any pattern, its ones counted
        repeat (200)
            clock(7'($random(seed)));
        clock(7'b1010101);
        clock(7'b0001000);
        clock(7'b1111110);
        clock(7'b1000001);

        // every pointer with every count, directed
        for (int start = 0; start < UNITS; start++)
            for (int count = 0; count <= UNITS; count++) begin
                while (model_pointer != start)
                    clock(thermometer(1));
                clock(thermometer(count));
            end

        // reset between edges while PH2 is low, with a clock during reset
        repeat (5) clock(random_code());
        #(PERIOD / 8) rstn = 1'b0;
        model_reset();
        #1 check("reset while PH2 is low");
        clock(random_code());
        release_reset();
        repeat (20) clock(random_code());

        // reset between edges while PH2 is high
        #(PERIOD / 4) code = thermometer(5);
        #(PERIOD / 4) ph2 = 1'b1;
        model_edge(code);
        #1 check("after the edge");
        #(PERIOD / 8) rstn = 1'b0;
        model_reset();
        #1 check("reset while PH2 is high");
        #(PERIOD / 8) ph2 = 1'b0;
        release_reset();
        repeat (20) clock(random_code());

        // reset that falls with the rising edge of PH2: the reset wins
        repeat (3) clock(random_code());
        #(PERIOD / 4) code = thermometer(4);
        #(PERIOD / 4) begin
            rstn = 1'b0;
            ph2 = 1'b1;
        end
        model_reset();
        #1 check("reset at the edge");
        #(PERIOD / 4) ph2 = 1'b0;
        #(PERIOD / 4) check("in reset");
        release_reset();
        repeat (300) clock(random_code());

        for (int start = 0; start < UNITS; start++)
            for (int count = 0; count <= UNITS; count++)
                if (!covered[start][count]) begin
                    failures++;
                    $display("coverage: pointer %0d was never advanced by %0d", start, count);
                end

        $display("dwa_tb checks %0d", checks);
        $display("dwa_tb failures %0d", failures);
        $finish;
    end

endmodule
