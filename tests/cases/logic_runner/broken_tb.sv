module broken_tb;
    initial begin
        $display("cases = 1")
    end
endmodule
