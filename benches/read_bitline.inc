* the read bitline of one column as the latch sees it: 16 cells holding ones, the predischarge device and the column's wire
* The cells only load rbl here, so one instance stands for all 16. The wire outside the latch comes from column_wire,
* the extracted latch carries its own.
.include ../circuits/column_wire.sp
.subckt read_bitline RBL PDIS VDD VSS
XCELLS VSS VSS VDD RBL VDD VSS gc_cell m=16
XPD PDIS RBL VDD VSS rbl_predischarge
XWIRE VSS RBL VSS column_wire
.ends read_bitline
