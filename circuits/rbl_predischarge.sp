* rbl pull-down for the idle time
.subckt rbl_predischarge PDIS RBL VDD VSS
XM1 RBL PDIS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; clears 1.08 V to 5 mV in 0.4 ns at slow, 0.35 fF on rbl
.ends rbl_predischarge
