* negative write word line rail: kick, second kick to a tracked level, clamp and reset switch
.subckt wwl_boost BOOST TAP VNEG VDD VSS
XMP0 BOOSTB BOOST VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; input inverter
XMN0 BOOSTB BOOST VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; input inverter

* reset gate follows vneg while boosted
XMPA NA BOOSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; overpowers the weak cross pair
XMPB RSTG BOOST VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; overpowers the weak cross pair
XMNA NA RSTG VNEG VSS sg13_lv_nmos w=0.15u l=0.5u    ; long, so the flip needs no large input
XMNB RSTG NA VNEG VSS sg13_lv_nmos w=0.15u l=0.5u    ; long, so the flip needs no large input
XMR VNEG RSTG VSS VSS sg13_lv_nmos w=2u l=0.13u    ; returns vneg to ground within a cycle

* kick, delayed so the reset switch is open first
XMP1 K1 BOOST VDD VDD sg13_lv_pmos w=0.3u l=0.13u    ; delay stage, the reset switch opens first
XMN1 K1 BOOST VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; delay stage, the reset switch opens first
XMP2 K2 K1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u    ; delay stage, the reset switch opens first
XMN2 K2 K1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; delay stage, the reset switch opens first
XMP3 K3 K2 VDD VDD sg13_lv_pmos w=1u l=0.13u    ; taper toward the kick driver
XMN3 K3 K2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; taper toward the kick driver
XMP4 K4 K3 VDD VDD sg13_lv_pmos w=2u l=0.13u    ; taper toward the kick driver
XMN4 K4 K3 VSS VSS sg13_lv_nmos w=1u l=0.13u    ; taper toward the kick driver
XMP5 KICK K4 VDD VDD sg13_lv_pmos w=6u l=0.13u     ; kick edge under 200 ps into 116 ff
XMN5 KICK K4 VSS VSS sg13_lv_nmos w=3u l=0.13u    ; half the pmos, kick edge into 116 ff
XCK VNEG KICK cap_cmim w=9u l=9u                   ; first kick near 0.2 vdd, 1.57 v at slow with 1.32 v
XCF VNEG VSS cap_cmim w=15u l=15u                  ; swamps the data-dependent word line load

* second kick, ramped until vdd-vneg reaches 2.5 pmos thresholds
* Its controls come from a buffer of their own, so the first kick's delay chain keeps its load and timing.
XPB1 BDB BOOST VDD VDD sg13_lv_pmos w=1u l=0.13u   ; drives the 16 um comparator switch
XNB1 BDB BOOST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; half the pmos
XPB2 BD BDB VDD VDD sg13_lv_pmos w=1u l=0.13u      ; drives the second kick's return and the precharge
XNB2 BD BDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; half the pmos
* While boosted the divider holds x at vdd - 0.4 (vdd - vneg), so the comparator turns on at a level that tracks
* the cell's pmos threshold and not the supply. That level lies above the first kick only at low supply and cold,
* where the write and read devices need more, and below it at high supply and hot, where no second kick is added.
XCDA X VNEG cap_cmim w=6.8u l=6.8u                 ; about 0.4 of the divider, mim against mim at every cap corner
XCDB X VDD cap_cmim w=8.4u l=8.4u                  ; the rest of the divider with the comparator's gate
XPDN X BDB TAP VSS sg13_lv_nmos w=0.3u l=0.13u     ; divider precharged to the ladder's 0.6 vdd tap outside boost
XPDP X BD TAP VDD sg13_lv_pmos w=0.3u l=0.13u      ; as XPDN
XPCP CS X VDD VDD sg13_lv_pmos w=16u l=0.26u       ; comparator, wide so it outruns the ramp near its threshold
XPCS STOP BDB CS VDD sg13_lv_pmos w=16u l=0.13u    ; comparator on only while boosted, drops little
XNSK STOP VDD VSS VSS sg13_lv_nmos w=0.15u l=1u    ; a few ua, against which the comparator stops the ramp
XPGI GO STOP VDD VDD sg13_lv_pmos w=0.3u l=0.13u   ; go = not stop
XNGI GO STOP VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; go = not stop

* The ramp waits for the first kick to land, so the comparator has seen the full first kick at 1.32 V.
XPE1 KE1 KICK VDD VDD sg13_lv_pmos w=0.3u l=0.5u   ; slow delay stage
XNE1 KE1 KICK VSS VSS sg13_lv_nmos w=0.15u l=0.5u  ; slow delay stage
XPE2 KE2 KE1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u    ; slow delay stage
XNE2 KE2 KE1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u   ; slow delay stage
XPE3 EN KE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u    ; ramp enable
XNE3 EN KE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; ramp enable

* go drives the ramp directly, so the ramp slows as vneg nears the comparator's level
XNRE KICK2 EN RD VSS sg13_lv_nmos w=1u l=0.13u     ; ramp enable
XNRD RD GO VSS VSS sg13_lv_nmos w=1u l=0.13u       ; ramp driver, about 0.15 v/ns on vneg at slow
XPRD KICK2 BD VDD VDD sg13_lv_pmos w=1u l=0.13u    ; second kick back to vdd after boost
XCK2 VNEG KICK2 cap_cmim w=14u l=14u               ; second kick, room for 0.3 v more at 1.08 v

* clamp diodes to ground
XDN VSS VSS VNEG VSS sg13_lv_nmos w=1u l=0.13u     ; fast nmos corners
XDP VNEG VNEG VSS VSS sg13_lv_pmos w=1u l=0.13u    ; own well at vss, fast pmos corners
.ends wwl_boost
