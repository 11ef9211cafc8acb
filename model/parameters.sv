// Model parameters from the simulator's plusargs, which junrot.model writes from the block runs.

package parameters;

    function automatic real required(input string owner, input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("%s: +%s is missing", owner, name);
            $fatal(1);
        end
        return value;
    endfunction

endpackage
