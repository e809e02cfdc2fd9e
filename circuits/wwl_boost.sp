* negative write word line rail: kick, second kick to a tracked level, clamp and reset switch
.subckt wwl_boost BOOST VNEG VDD VSS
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
XMP5 KICK K4 VDD VDD sg13_lv_pmos w=6u l=0.13u     ; kick edge under 200 ps into the kick capacitor
XMN5 KICK K4 VSS VSS sg13_lv_nmos w=3u l=0.13u    ; half the pmos
XCK VNEG KICK cap_cmim w=6.6u l=6.6u               ; with the plate's share through the divider, first kick near 0.2 vdd
XCF VNEG VSS cap_cmim w=15u l=15u                  ; swamps the data-dependent word line load

* second kick, ramped until vdd-vneg reaches a level that tracks the pmos threshold
* Its controls come from a buffer of their own, so the first kick's delay chain keeps its load and timing.
XPB1 BDB BOOST VDD VDD sg13_lv_pmos w=1u l=0.13u   ; drives the 16 um comparator switch
XNB1 BDB BOOST VSS VSS sg13_lv_nmos w=1u l=0.13u   ; its fall starts the plate, which must land before the first kick
XPB2 BD BDB VDD VDD sg13_lv_pmos w=2u l=0.13u      ; drives the second kick's return, the precharge and the plate's inverter
XNB2 BD BDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; half the pmos
* Outside boost x sits at vdd. The boost drops the plate pl from vdd to ground and vneg follows, so that x falls
* by about 0.41 vdd + 0.36 (0 - vneg), the shares of xcdc and xcda in the divider. The comparator then turns on at
* a level of vdd-vneg that tracks the cell's pmos threshold and falls a little with the supply. That level lies
* above the first kick only at low supply and cold, where the write and read devices need more, and below it at
* high supply, where no second kick is added. Only the supply and the divider set x, so the level does not move
* with the hold ladder or HB.
* pl = not(bd), one stage after the precharge lets go of x
XPPL PL BD VDD VDD sg13_lv_pmos w=2u l=0.13u       ; returns the plate after boost, with the precharge on
XNPL PL BD VSS VSS sg13_lv_nmos w=4u l=0.13u       ; lands the plate before the first kick, so the comparator has settled
XCDA X VNEG cap_cmim w=9.6u l=9.6u                 ; vneg's share, large so the comparator's gate is a small part
XCDC X PL cap_cmim w=10.25u l=10.25u               ; the plate's share, above xcda's so the level falls with the supply
XCDS VDD X cap_cmim w=6.875u l=6.875u              ; the rest of the divider with the comparator's gate
* xcds has x on its bottom plate, whose parasitic is one more static part of the divider; turned the other way,
* with three top plates on x, the operating point failed at -20 c (doc/failures.rst)
XPDP X BD VDD VDD sg13_lv_pmos w=0.3u l=0.13u      ; divider precharged to vdd outside boost
XPCP CS X VDD VDD sg13_lv_pmos w=16u l=0.26u       ; comparator, wide so it outruns the ramp near its threshold
XPCS STOP BDB CS VDD sg13_lv_pmos w=16u l=0.13u    ; comparator on only while boosted, drops little
XPCH CS BD VDD VDD sg13_lv_pmos w=0.3u l=0.13u     ; holds cs at vdd outside boost, where both devices above are off
XNSK STOP VDD VSS VSS sg13_lv_nmos w=0.15u l=1u    ; a few ua, against which the comparator stops the ramp
XPGI GO STOP VDD VDD sg13_lv_pmos w=0.3u l=0.13u   ; go = not stop
XNGI GO STOP VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; go = not stop

* The ramp waits for the first kick to land, so the comparator has seen the plate and the full first kick at 1.32 V.
XPE1 KE1 KICK VDD VDD sg13_lv_pmos w=0.3u l=0.5u   ; slow delay stage
XNE1 KE1 KICK VSS VSS sg13_lv_nmos w=0.15u l=0.5u  ; slow delay stage
XPE2 KE2 KE1 VDD VDD sg13_lv_pmos w=0.3u l=0.7u    ; slower, the comparator's time to stop the ramp at 1.32 v
XNE2 KE2 KE1 VSS VSS sg13_lv_nmos w=0.15u l=0.7u   ; as xpe2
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
