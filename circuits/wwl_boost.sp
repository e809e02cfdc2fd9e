* negative write word line rail: kick, clamp and reset switch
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
XMP5 KICK K4 VDD VDD sg13_lv_pmos w=6u l=0.13u     ; kick edge under 200 ps into 116 ff
XMN5 KICK K4 VSS VSS sg13_lv_nmos w=3u l=0.13u    ; half the pmos, kick edge into 116 ff
XCK VNEG KICK cap_cmim w=8.8u l=8.8u               ; kick near 0.21 vdd, 1.6 v at slow with 1.32 v
XCF VNEG VSS cap_cmim w=15u l=15u                  ; swamps the data-dependent word line load

* clamp diodes to ground
XDN VSS VSS VNEG VSS sg13_lv_nmos w=1u l=0.13u     ; fast nmos corners
XDP VNEG VNEG VSS VSS sg13_lv_pmos w=1u l=0.13u    ; own well at vss, fast pmos corners
.ends wwl_boost
