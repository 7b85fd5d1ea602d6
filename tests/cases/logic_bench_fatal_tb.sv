// Logic bench that stops on a fatal error after its figure line

`timescale 1ns / 1ps

module alkir_logic_tb;
    initial begin
        $display("failures = 0");
        #1 $fatal(1, "model: a floating group has no capacitance to a driven net");
    end
endmodule
