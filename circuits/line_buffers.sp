* buffers of the controller's shared lines, with late release of the write driver and late hold
.subckt line_buffers WEN HOLD PDIS SAE WEN_A HOLD_A PDIS_A SAE_A VDD VSS
* sense enable and predischarge buffers
XPSAE1 SAE_B SAE VDD VDD sg13_lv_pmos w=1u l=0.13u    ; first stage, one small gate on the controller's line
XNSAE1 SAE_B SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; first stage, half the pmos
XPSAE2 SAE_A SAE_B VDD VDD sg13_lv_pmos w=4u l=0.13u   ; 16 latch clocks in 100 ps
XNSAE2 SAE_A SAE_B VSS VSS sg13_lv_nmos w=2u l=0.13u    ; half the pmos of its stage
XPPDIS1 PDIS_B PDIS VDD VDD sg13_lv_pmos w=1u l=0.13u    ; first stage, one small gate on the controller's line
XNPDIS1 PDIS_B PDIS VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; first stage, half the pmos
XPPDIS2 PDIS_A PDIS_B VDD VDD sg13_lv_pmos w=2u l=0.13u   ; 16 predischarge gates
XNPDIS2 PDIS_A PDIS_B VSS VSS sg13_lv_nmos w=1u l=0.13u    ; half the pmos of its stage

* write enable falls late
XPWEND0 WEN_D0 WEN VDD VDD sg13_lv_pmos w=0.3u l=1u   ; slow stage
XNWEND0 WEN_D0 WEN VSS VSS sg13_lv_nmos w=0.15u l=1u    ; as the pmos, long for delay
XPWEND1 WEN_D1 WEN_D0 VDD VDD sg13_lv_pmos w=0.3u l=1u    ; as the first slow stage
XNWEND1 WEN_D1 WEN_D0 VSS VSS sg13_lv_nmos w=0.15u l=1u    ; as the first slow stage
XPWEND2 WEN_D2 WEN_D1 VDD VDD sg13_lv_pmos w=0.3u l=1u    ; as the first slow stage
XNWEND2 WEN_D2 WEN_D1 VSS VSS sg13_lv_nmos w=0.15u l=1u    ; as the first slow stage
XPWEND3 WEN_L WEN_D2 VDD VDD sg13_lv_pmos w=0.3u l=1u    ; as the first slow stage
XNWEND3 WEN_L WEN_D2 VSS VSS sg13_lv_nmos w=0.15u l=1u    ; as the first slow stage
XPWEN1 WEN_N1 WEN VDD VDD sg13_lv_pmos w=1u l=0.13u    ; series pair of the nor
XPWEN2 WEN_B WEN_L WEN_N1 VDD sg13_lv_pmos w=1u l=0.13u    ; series pair of the nor
XNWEN1 WEN_B WEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; parallel pair of the nor
XNWEN2 WEN_B WEN_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; parallel pair of the nor
XPWEN3 WEN_A WEN_B VDD VDD sg13_lv_pmos w=2u l=0.13u   ; 16 tristate enables
XNWEN3 WEN_A WEN_B VSS VSS sg13_lv_nmos w=1u l=0.13u    ; half the pmos of its stage

* hold closes later still
XPHOLDD0 HOLD_D0 HOLD VDD VDD sg13_lv_pmos w=0.3u l=1u   ; slow stage
XNHOLDD0 HOLD_D0 HOLD VSS VSS sg13_lv_nmos w=0.15u l=1u    ; as the pmos, long for delay
XPHOLDD1 HOLD_D1 HOLD_D0 VDD VDD sg13_lv_pmos w=0.3u l=1u    ; as the first slow stage
XNHOLDD1 HOLD_D1 HOLD_D0 VSS VSS sg13_lv_nmos w=0.15u l=1u    ; as the first slow stage
XPHOLDD2 HOLD_D2 HOLD_D1 VDD VDD sg13_lv_pmos w=0.3u l=1u    ; as the first slow stage
XNHOLDD2 HOLD_D2 HOLD_D1 VSS VSS sg13_lv_nmos w=0.15u l=1u    ; as the first slow stage
XPHOLDD3 HOLD_L1 HOLD_D2 VDD VDD sg13_lv_pmos w=0.3u l=1u    ; as the first slow stage
XNHOLDD3 HOLD_L1 HOLD_D2 VSS VSS sg13_lv_nmos w=0.15u l=1u    ; as the first slow stage
XPHOLDMD0 HOLDM_D0 HOLD_L1 VDD VDD sg13_lv_pmos w=0.3u l=1u   ; slow stage
XNHOLDMD0 HOLDM_D0 HOLD_L1 VSS VSS sg13_lv_nmos w=0.15u l=1u    ; as the pmos, long for delay
XPHOLDMD1 HOLDM_D1 HOLDM_D0 VDD VDD sg13_lv_pmos w=0.3u l=1u    ; as the first slow stage
XNHOLDMD1 HOLDM_D1 HOLDM_D0 VSS VSS sg13_lv_nmos w=0.15u l=1u    ; as the first slow stage
XPHOLDMD2 HOLDM_D2 HOLDM_D1 VDD VDD sg13_lv_pmos w=0.3u l=1u    ; as the first slow stage
XNHOLDMD2 HOLDM_D2 HOLDM_D1 VSS VSS sg13_lv_nmos w=0.15u l=1u    ; as the first slow stage
XPHOLDMD3 HOLD_L HOLDM_D2 VDD VDD sg13_lv_pmos w=0.3u l=1u    ; as the first slow stage
XNHOLDMD3 HOLD_L HOLDM_D2 VSS VSS sg13_lv_nmos w=0.15u l=1u    ; as the first slow stage
XNHOLD1 HOLD_N1 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; series pair of the nand
XNHOLD2 HOLD_B HOLD_L HOLD_N1 VSS sg13_lv_nmos w=0.5u l=0.13u    ; series pair of the nand
XPHOLD1 HOLD_B HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u    ; parallel pair of the nand
XPHOLD2 HOLD_B HOLD_L VDD VDD sg13_lv_pmos w=1u l=0.13u    ; parallel pair of the nand
XPHOLD3 HOLD_A HOLD_B VDD VDD sg13_lv_pmos w=2u l=0.13u   ; 16 park switches
XNHOLD3 HOLD_A HOLD_B VSS VSS sg13_lv_nmos w=1u l=0.13u    ; half the pmos of its stage
.ends line_buffers
