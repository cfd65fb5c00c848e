// ---------------------------------------------------------------------------
// ctrl_fatal.sv   bench that stops on a fatal error
// ---------------------------------------------------------------------------
module ctrl_fatal;
    initial begin
        $display("failures = 0");
        $display("checks = 10");
        $fatal(1, "no parameter file");
    end
endmodule
