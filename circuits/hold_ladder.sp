* switched rhigh ladder for the write-bitline hold bias
.subckt hold_ladder HB2 HB1 HB0 HB VDD VSS

* code complements
XI0P HB0B HB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static input, leakage only
XI0N HB0B HB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; static input, leakage only
XI1P HB1B HB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static input, leakage only
XI1N HB1B HB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; static input, leakage only
XI2P HB2B HB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static input, leakage only
XI2N HB2B HB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; static input, leakage only

* string of twenty equal units, taps T0 to T7 at 0.60 to 0.95 vdd
XR20 VDD T7 VSS rhigh w=0.5u l=31.5u ; unit of 102 kohm, 0.59 ua in all
XR19 T7 T6 VSS rhigh w=0.5u l=31.5u ; same unit
XR18 T6 T5 VSS rhigh w=0.5u l=31.5u ; same unit
XR17 T5 T4 VSS rhigh w=0.5u l=31.5u ; same unit
XR16 T4 T3 VSS rhigh w=0.5u l=31.5u ; same unit
XR15 T3 T2 VSS rhigh w=0.5u l=31.5u ; same unit
XR14 T2 T1 VSS rhigh w=0.5u l=31.5u ; same unit
XR13 T1 T0 VSS rhigh w=0.5u l=31.5u ; same unit
XR12 T0 S11 VSS rhigh w=0.5u l=31.5u ; same unit
XR11 S11 S10 VSS rhigh w=0.5u l=31.5u ; same unit
XR10 S10 S9 VSS rhigh w=0.5u l=31.5u ; same unit
XR09 S9 S8 VSS rhigh w=0.5u l=31.5u ; same unit
XR08 S8 S7 VSS rhigh w=0.5u l=31.5u ; same unit
XR07 S7 S6 VSS rhigh w=0.5u l=31.5u ; same unit
XR06 S6 S5 VSS rhigh w=0.5u l=31.5u ; same unit
XR05 S5 S4 VSS rhigh w=0.5u l=31.5u ; same unit
XR04 S4 S3 VSS rhigh w=0.5u l=31.5u ; same unit
XR03 S3 S2 VSS rhigh w=0.5u l=31.5u ; same unit
XR02 S2 S1 VSS rhigh w=0.5u l=31.5u ; same unit
XR01 S1 VSS VSS rhigh w=0.5u l=31.5u ; same unit

* first level on HB0
XA0N T0 HB0B A0 VSS sg13_lv_nmos w=0.5u l=0.5u ; long channel, no dead band at slow and cold
XA0P T0 HB0 A0 VDD sg13_lv_pmos w=1u l=0.5u ; long channel, carries the high taps
XA1N T1 HB0 A0 VSS sg13_lv_nmos w=0.5u l=0.5u ; as XA0N
XA1P T1 HB0B A0 VDD sg13_lv_pmos w=1u l=0.5u ; as XA0P
XA2N T2 HB0B A1 VSS sg13_lv_nmos w=0.5u l=0.5u ; as XA0N
XA2P T2 HB0 A1 VDD sg13_lv_pmos w=1u l=0.5u ; as XA0P
XA3N T3 HB0 A1 VSS sg13_lv_nmos w=0.5u l=0.5u ; as XA0N
XA3P T3 HB0B A1 VDD sg13_lv_pmos w=1u l=0.5u ; as XA0P
XA4N T4 HB0B A2 VSS sg13_lv_nmos w=0.5u l=0.5u ; as XA0N
XA4P T4 HB0 A2 VDD sg13_lv_pmos w=1u l=0.5u ; as XA0P
XA5N T5 HB0 A2 VSS sg13_lv_nmos w=0.5u l=0.5u ; as XA0N
XA5P T5 HB0B A2 VDD sg13_lv_pmos w=1u l=0.5u ; as XA0P
XA6N T6 HB0B A3 VSS sg13_lv_nmos w=0.5u l=0.5u ; as XA0N
XA6P T6 HB0 A3 VDD sg13_lv_pmos w=1u l=0.5u ; as XA0P
XA7N T7 HB0 A3 VSS sg13_lv_nmos w=0.5u l=0.5u ; as XA0N
XA7P T7 HB0B A3 VDD sg13_lv_pmos w=1u l=0.5u ; as XA0P

* second level on HB1
XB0N A0 HB1B B0 VSS sg13_lv_nmos w=0.5u l=0.5u ; as XA0N
XB0P A0 HB1 B0 VDD sg13_lv_pmos w=1u l=0.5u ; as XA0P
XB1N A1 HB1 B0 VSS sg13_lv_nmos w=0.5u l=0.5u ; as XA0N
XB1P A1 HB1B B0 VDD sg13_lv_pmos w=1u l=0.5u ; as XA0P
XB2N A2 HB1B B1 VSS sg13_lv_nmos w=0.5u l=0.5u ; as XA0N
XB2P A2 HB1 B1 VDD sg13_lv_pmos w=1u l=0.5u ; as XA0P
XB3N A3 HB1 B1 VSS sg13_lv_nmos w=0.5u l=0.5u ; as XA0N
XB3P A3 HB1B B1 VDD sg13_lv_pmos w=1u l=0.5u ; as XA0P

* third level on HB2
XC0N B0 HB2B HB VSS sg13_lv_nmos w=0.5u l=0.5u ; as XA0N
XC0P B0 HB2 HB VDD sg13_lv_pmos w=1u l=0.5u ; as XA0P
XC1N B1 HB2 HB VSS sg13_lv_nmos w=0.5u l=0.5u ; as XA0N
XC1P B1 HB2B HB VDD sg13_lv_pmos w=1u l=0.5u ; as XA0P

* decoupler
XCD HB VSS cap_cmim w=5.7u l=5.7u ; 50 ff, the parked bitlines add 180 to 320 ff

.ends hold_ladder
