* one column: sixteen cells, write driver, predischarge and sense latch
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

XWD WDATA WEN HOLD HB WBL VDD VSS write_driver
XPD PDIS RBL VDD VSS rbl_predischarge
XSA SAE RBL VREF Q VDD VSS sense_latch
XWIRE WBL RBL VSS column_wire

.ends column
