* two-stage strongarm sense latch: pmos integrating input stage, nmos-input regenerating stage, nor sr output latch
.subckt sense_latch SAE RBL VREF Q VDD VSS

* clock
* The input stage runs while both sae and its delayed copy are high, and the reference is sampled while both
* are low, so the reference switch opens before the pair turns on and closes after it is off.
XD1N sae_b SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; fast on the rising sae
XD1P sae_b SAE VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; slow on the falling sae, holds the switch open while the tail empties
XD2N sae_late sae_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; slow on the falling sae
XD2P sae_late sae_b VDD VDD sg13_lv_pmos w=1.5u l=0.13u ; fast on the rising sae, drives the nand and the nor
XG1N run_b SAE g1 VSS sg13_lv_nmos w=2u l=0.13u ; nand pull-down, fast fall into the drawn run_b wire starts the pair
XG2N g1 sae_late VSS VSS sg13_lv_nmos w=2u l=0.13u ; nand pull-down, matches xg1n
XG1P run_b SAE VDD VDD sg13_lv_pmos w=1u l=0.13u ; stops the pair as soon as sae falls
XG2P run_b sae_late VDD VDD sg13_lv_pmos w=1u l=0.13u ; nand pull-up
XH1P h1 SAE VDD VDD sg13_lv_pmos w=1u l=0.13u ; nor pull-up
XH2P sample sae_late h1 VDD sg13_lv_pmos w=1u l=0.13u ; nor pull-up, closes the switch after the delay
XH1N sample SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; opens the switch as soon as sae rises
XH2N sample sae_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor pull-down

* reference sampling
* The input pair kicks both inputs up by about 0.45 V while sae is high. RBL floats during a read, so the
* reference is held on a floating twin of the same capacitance, and the kick stays common mode. The held
* reference also keeps the other 15 latches off this input and returns no charge to the vref bus.
XSW VREF sample vlocal VSS sg13_lv_nmos w=0.3u l=0.13u ; small for little charge, still settles vlocal well within the 15 ns idle
XCLOCAL vlocal VSS cap_cmim w=2.7u l=2.7u ; a mim moves -+10 % with the capacitor corner and rbl is mostly wire, so the drawing adds a 2 x 2 um metal2 to metal5 comb on vlocal, sized with it on the extracted column at five corners (trip bench); 2.7 um keeps this schematic, which has no wire, within 55 mV of a balanced input at typ
XDUMMY RBL sample RBL VSS sg13_lv_nmos w=0.15u l=0.13u ; half the switch, gives rbl the charge the switch leaves on vlocal

* input stage
* The pmos pair integrates into d1 and d2 and hands over to the nmos stage once they pass vtn, so the pair never
* stacks with a cross-coupled pair and stays saturated at ss, 1.08 V and -40 C.
XMT tail run_b VDD VDD sg13_lv_pmos w=3u l=0.5u ; limits the pair current for gain, fills the drawn tail wire quickly at slow
XTR tail run_b VSS VSS sg13_lv_nmos w=1u l=0.13u ; empties the tail, so the pair's channel charge is back before the switch closes
XM1 d1 RBL tail VDD sg13_lv_pmos w=6u l=0.3u ; 1.8 um2 for a 2.3 mV pair, 0.3 um keeps the length spread small
XM2 d2 vlocal tail VDD sg13_lv_pmos w=6u l=0.3u ; matches xm1
XR1 d1 run_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; small, little charge on d1
XR2 d2 run_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; matches xr1

* regenerating stage
XN1 n1 d1 VSS VSS sg13_lv_nmos w=3u l=0.5u ; 1.5 um2, its mismatch reaches the input divided by the first stage's gain
XN2 n2 d2 VSS VSS sg13_lv_nmos w=3u l=0.5u ; matches xn1
XN3 o1 o2 n1 VSS sg13_lv_nmos w=4u l=0.3u ; regenerating pair, wide for gm against the drawn o1 and o2 wire at slow
XN4 o2 o1 n2 VSS sg13_lv_nmos w=4u l=0.3u ; matches xn3
XP3 o1 o2 VDD VDD sg13_lv_pmos w=2u l=0.3u ; restores the high side, no current after the decision
XP4 o2 o1 VDD VDD sg13_lv_pmos w=2u l=0.3u ; matches xp3
XP5 o1 SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; reset high while sae is low
XP6 o2 SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; matches xp5
XEQ n1 SAE n2 VDD sg13_lv_pmos w=0.3u l=0.13u ; equalises n1 and n2 while sae is low, which float otherwise and carry the last decision into the next

* buffers keep the sr state off o1 and o2
XI1N set o1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; drives the drawn set wire
XI1P set o1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; rises as o1 falls
XI2N reset o2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; matches xi1n
XI2P reset o2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; matches xi1p

* nor sr latch, q high when rbl is below vref
XA1N Q reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; q fall
XA2N Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; holds q low
XA1P a1 reset VDD VDD sg13_lv_pmos w=2u l=0.13u ; series pair for q rise into 5 fF of wire
XA2P Q qb a1 VDD sg13_lv_pmos w=2u l=0.13u ; series pair
XB1N qb set VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; matches xa1n
XB2N qb Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; matches xa2n
XB1P b1 set VDD VDD sg13_lv_pmos w=2u l=0.13u ; matches xa1p
XB2P qb Q b1 VDD sg13_lv_pmos w=2u l=0.13u ; matches xa2p

.ends sense_latch
