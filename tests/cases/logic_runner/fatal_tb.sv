module fatal_tb;
    initial begin
        $display("case early: pass");
        $fatal(1, "model diverged");
        $display("cases = 1");
        $display("failures = 0");
    end
endmodule
