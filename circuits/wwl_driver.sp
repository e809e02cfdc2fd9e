* write word line driver with a level-shifting last stage on vdd and vneg
.subckt wwl_driver SEL VNEG WWL VDD VSS
XMP0 SELB SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u    ; input inverter, one small gate on the controller's line
XMN0 SELB SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; input inverter

* level shifter to the vneg rail
XMPA NA SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; overpowers the weak cross pair
XMPB NB SELB VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; as XMPA
XMNA NA NB VNEG VSS sg13_lv_nmos w=0.15u l=0.5u    ; long, so the flip needs no large input
XMNB NB NA VNEG VSS sg13_lv_nmos w=0.15u l=0.5u    ; as XMNA

* last stage
XMPW WWL NB VDD VDD sg13_lv_pmos w=1.2u l=0.13u    ; wwl back to vdd before wen falls
XMNW WWL NB VNEG VSS sg13_lv_nmos w=1u l=0.13u     ; wwl to 10% in 1 ns with 16 gates and wire
.ends wwl_driver
