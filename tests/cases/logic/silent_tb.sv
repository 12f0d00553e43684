`timescale 1ns/1ps

// A testbench that ends without writing its report
module silent_tb;
    initial #(1.0) $finish;
endmodule
