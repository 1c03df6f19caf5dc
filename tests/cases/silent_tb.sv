// Testbench without a figure line

module silent_tb;

    initial begin
        $display("checking nothing");
        $finish;
    end

endmodule
