module small (clk,
    d,
    q,
    y);
 input clk;
 input [1:0] d;
 output q;
 output [1:0] y;

 wire _00_;
 wire \state[0] ;
 wire net1;

 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.CLK(clk),
    .D(_00_),
    .Q(\state[0] ),
    .RESET_B(net1));
 sg13g2_nand2_1 _07_ (.A(d[1]),
    .B(\state[0] ),
    .Y(_00_));
 sg13g2_inv_1 _08_ (.A(\state[0] ),
    .Y(y[0]));
 sg13g2_tiehi _09_ (.L_HI(net1));
 sg13g2_buf_1 output1 (.A(_00_),
    .X(y[1]));
 sg13g2_fill_1 FILLER_0_1 ();
 assign q = \state[0] ;
endmodule
