* buffers of the controller's shared lines, with late release of the write driver and late hold
.subckt line_buffers WEN HOLD PDIS SAE WEN_A HOLD_A PDIS_A SAE_A VDD VSS
* sense enable and predischarge buffers
XPSAE1 SAE_B SAE VDD VDD sg13_lv_pmos w=1u l=0.13u
XNSAE1 SAE_B SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPSAE2 SAE_A SAE_B VDD VDD sg13_lv_pmos w=4u l=0.13u   ; 16 latch clocks in 100 ps
XNSAE2 SAE_A SAE_B VSS VSS sg13_lv_nmos w=2u l=0.13u
XPPDIS1 PDIS_B PDIS VDD VDD sg13_lv_pmos w=1u l=0.13u
XNPDIS1 PDIS_B PDIS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPPDIS2 PDIS_A PDIS_B VDD VDD sg13_lv_pmos w=2u l=0.13u   ; 16 predischarge gates
XNPDIS2 PDIS_A PDIS_B VSS VSS sg13_lv_nmos w=1u l=0.13u

* write enable falls late
XPWEND0 WEN_D0 WEN VDD VDD sg13_lv_pmos w=0.3u l=1u   ; slow stage
XNWEND0 WEN_D0 WEN VSS VSS sg13_lv_nmos w=0.15u l=1u
XPWEND1 WEN_D1 WEN_D0 VDD VDD sg13_lv_pmos w=0.3u l=1u
XNWEND1 WEN_D1 WEN_D0 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPWEND2 WEN_D2 WEN_D1 VDD VDD sg13_lv_pmos w=0.3u l=1u
XNWEND2 WEN_D2 WEN_D1 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPWEND3 WEN_L WEN_D2 VDD VDD sg13_lv_pmos w=0.3u l=1u
XNWEND3 WEN_L WEN_D2 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPWEN1 WEN_N1 WEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPWEN2 WEN_B WEN_L WEN_N1 VDD sg13_lv_pmos w=1u l=0.13u
XNWEN1 WEN_B WEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNWEN2 WEN_B WEN_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPWEN3 WEN_A WEN_B VDD VDD sg13_lv_pmos w=2u l=0.13u   ; 16 tristate enables
XNWEN3 WEN_A WEN_B VSS VSS sg13_lv_nmos w=1u l=0.13u

* hold closes later still
XPHOLDD0 HOLD_D0 HOLD VDD VDD sg13_lv_pmos w=0.3u l=1u   ; slow stage
XNHOLDD0 HOLD_D0 HOLD VSS VSS sg13_lv_nmos w=0.15u l=1u
XPHOLDD1 HOLD_D1 HOLD_D0 VDD VDD sg13_lv_pmos w=0.3u l=1u
XNHOLDD1 HOLD_D1 HOLD_D0 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPHOLDD2 HOLD_D2 HOLD_D1 VDD VDD sg13_lv_pmos w=0.3u l=1u
XNHOLDD2 HOLD_D2 HOLD_D1 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPHOLDD3 HOLD_L1 HOLD_D2 VDD VDD sg13_lv_pmos w=0.3u l=1u
XNHOLDD3 HOLD_L1 HOLD_D2 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPHOLDMD0 HOLDM_D0 HOLD_L1 VDD VDD sg13_lv_pmos w=0.3u l=1u   ; slow stage
XNHOLDMD0 HOLDM_D0 HOLD_L1 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPHOLDMD1 HOLDM_D1 HOLDM_D0 VDD VDD sg13_lv_pmos w=0.3u l=1u
XNHOLDMD1 HOLDM_D1 HOLDM_D0 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPHOLDMD2 HOLDM_D2 HOLDM_D1 VDD VDD sg13_lv_pmos w=0.3u l=1u
XNHOLDMD2 HOLDM_D2 HOLDM_D1 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPHOLDMD3 HOLD_L HOLDM_D2 VDD VDD sg13_lv_pmos w=0.3u l=1u
XNHOLDMD3 HOLD_L HOLDM_D2 VSS VSS sg13_lv_nmos w=0.15u l=1u
XNHOLD1 HOLD_N1 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNHOLD2 HOLD_B HOLD_L HOLD_N1 VSS sg13_lv_nmos w=0.5u l=0.13u
XPHOLD1 HOLD_B HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u
XPHOLD2 HOLD_B HOLD_L VDD VDD sg13_lv_pmos w=1u l=0.13u
XPHOLD3 HOLD_A HOLD_B VDD VDD sg13_lv_pmos w=2u l=0.13u   ; 16 park switches
XNHOLD3 HOLD_A HOLD_B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends line_buffers
