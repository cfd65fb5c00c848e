// ---------------------------------------------------------------------------
// ctrl_finished.sv   bench that finishes with failures
// ---------------------------------------------------------------------------
module ctrl_finished;
    initial begin
        $display("failures = 4");
        $display("checks = 10");
        $display("end of bench");
        $finish;
    end
endmodule
