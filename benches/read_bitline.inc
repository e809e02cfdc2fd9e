* the read bitline of one column as the latch sees it: 16 cells holding ones, the predischarge device and the estimated wire
* The cells only load rbl here, so one instance stands for all 16.
.subckt read_bitline RBL PDIS VDD VSS
XCELLS VSS VSS VDD RBL VDD VSS gc_cell m=16
XPD PDIS RBL VDD VSS rbl_predischarge
XWIRE RBL VSS cparasitic c=7.2f
.ends read_bitline
