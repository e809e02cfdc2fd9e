`timescale 1ns/1ps

// a bench that stops before it prints its figures
module bist_tb;

    initial $finish;

endmodule
