module small (
    input  logic [1:0] d,
    input  logic       clk,
    output logic [1:0] y,
    output logic       q
);
endmodule
