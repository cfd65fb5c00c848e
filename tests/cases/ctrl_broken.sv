// ---------------------------------------------------------------------------
// ctrl_broken.sv   bench that fails to compile
// ---------------------------------------------------------------------------
module ctrl_broken;
    initial begin
        $display("failures = 0")
    end
endmodule
