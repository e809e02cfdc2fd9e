* pmos-input latch with an sr output latch
.subckt sense_latch SAE RBL VREF Q VDD VSS

* clock
XC1N saeb SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ; fast fall turns the tail on
XC1P saeb SAE VDD VDD sg13_lv_pmos w=1u l=0.13u ; sae sees 3 um of gate

* input pair straight onto the outputs
* The usual cross-coupled pmos pair is left out: at ss, 1.08 V and -40 C vtn plus |vtp| is close to vdd,
* and stacked on the input pair it left the pair in triode before the decision.
* The losing side conducts until sae falls, so current flows only while sae is high.
XMT tail saeb VDD VDD sg13_lv_pmos w=2u l=0.13u ; least offset from xm5 and xm6
XM1 o1 RBL tail VDD sg13_lv_pmos w=3u l=0.35u ; 1 um2 of gate for a 3.4 mV pair
XM2 o2 VREF tail VDD sg13_lv_pmos w=3u l=0.35u ; matches xm1

* regeneration and reset
XM5 o1 o2 VSS VSS sg13_lv_nmos w=1.5u l=0.5u ; long for matching, pulls the loser down
XM6 o2 o1 VSS VSS sg13_lv_nmos w=1.5u l=0.5u ; matches xm5
XR1 o1 saeb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; small, little charge injection
XR2 o2 saeb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; matches xr1

* buffers keep the sr state off the latch nodes
XI1N set_n o1 VSS VSS sg13_lv_nmos w=1u l=0.13u ; low trip point sets q early
XI1P set_n o1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; weak, light load on o1
XI2N reset_n o2 VSS VSS sg13_lv_nmos w=1u l=0.13u ; matches xi1n
XI2P reset_n o2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; matches xi1p

* nand sr latch
XA1P Q set_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ; q rise into 5 fF of wire
XA2P Q hold_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; keeper
XA1N Q set_n a1 VSS sg13_lv_nmos w=1u l=0.13u ; series pair for q fall
XA2N a1 hold_n VSS VSS sg13_lv_nmos w=1u l=0.13u ; series pair for q fall
XB1P hold_n reset_n VDD VDD sg13_lv_pmos w=1u l=0.13u ; fast reset path
XB2P hold_n Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; keeper
XB1N hold_n reset_n b1 VSS sg13_lv_nmos w=1u l=0.13u ; series pair
XB2N b1 Q VSS VSS sg13_lv_nmos w=1u l=0.13u ; series pair

.ends sense_latch
