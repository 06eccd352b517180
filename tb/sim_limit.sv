`timescale 1ns / 1ps

module sim_limit;

    longint limit_ns;

    initial begin
        if (!$value$plusargs("limit_ns=%d", limit_ns))
            $fatal(1, "no +limit_ns given");
        #(limit_ns);
        $display("simulated-time limit of %0d ns reached", limit_ns);
        $fatal(1, "bench stopped at its time limit");
    end

endmodule
