* cut-down standard-cell library for the netlist conversion tests
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
M0 Q D VSS VSS nmos w=1u l=0.13u
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
M0 Y A n1 VSS nmos w=1u l=0.13u
M1 n1 B VSS VSS nmos w=1u l=0.13u
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
M0 Y A VSS VSS nmos w=1u l=0.13u
.ends
.subckt sg13g2_buf_1 X A VDD VSS
M0 X A VSS VSS nmos w=1u l=0.13u
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
M0 L_HI VSS VDD VDD pmos w=1u l=0.13u
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
.subckt sg13g2_decap_4 VDD VSS
M0 VSS VDD VSS VSS nmos w=1u l=1u
.ends
