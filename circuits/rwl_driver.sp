* read word line driver
.subckt rwl_driver SEL RWL VDD VSS
XMP0 SELB SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; input inverter, one small gate on the controller's line
XMN0 SELB SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; input inverter, one small gate on the controller's line
XMP1 RWL SELB VDD VDD sg13_lv_pmos w=6u l=0.13u    ; 16 read currents under 50 mV droop
XMN1 RWL SELB VSS VSS sg13_lv_nmos w=2u l=0.13u    ; sinks the clamp current of unselected rows
.ends rwl_driver
