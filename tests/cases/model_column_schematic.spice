* schematic column with gc_cell instances, for the model probe tests
.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA WEN HOLD HB PDIS SAE VREF Q VDD VSS
XC0 WWL0 RWL0 WBL RBL VDD VSS gc_cell
XC1 WWL1 RWL1 WBL RBL VDD VSS gc_cell
XC2 WWL2 RWL2 WBL RBL VDD VSS gc_cell
XC3 WWL3 RWL3 WBL RBL VDD VSS gc_cell
XC4 WWL4 RWL4 WBL RBL VDD VSS gc_cell
XC5 WWL5 RWL5 WBL RBL VDD VSS gc_cell
XC6 WWL6 RWL6 WBL RBL VDD VSS gc_cell
XC7 WWL7 RWL7 WBL RBL VDD VSS gc_cell
XC8 WWL8 RWL8 WBL RBL VDD VSS gc_cell
XC9 WWL9 RWL9 WBL RBL VDD VSS gc_cell
XC10 WWL10 RWL10 WBL RBL VDD VSS gc_cell
XC11 WWL11 RWL11 WBL RBL VDD VSS gc_cell
XC12 WWL12 RWL12 WBL RBL VDD VSS gc_cell
XC13 WWL13 RWL13 WBL RBL VDD VSS gc_cell
XC14 WWL14 RWL14 WBL RBL VDD VSS gc_cell
XC15 WWL15 RWL15 WBL RBL VDD VSS gc_cell
XPD PDIS RBL VDD VSS rbl_predischarge
.ends column

* two-transistor pmos gain cell with mim storage
.subckt gc_cell WWL RWL WBL RBL VDD VSS
XMW WBL WWL SN VDD sg13_lv_pmos w=0.15u l=0.5u     ; narrowest; length from the i_off sweep at fast, 85 c
XMR RBL SN RWL VDD sg13_lv_pmos w=0.5u l=0.13u     ; 2 ua at slow with a 0.35 v zero and rwl coupling
XCS VSS SN cap_cmim w=1.4u l=1.4u                  ; 1.96 um2 inside the 3 um pitch
.ends gc_cell
