* 16 x 16 array: columns, row drivers, negative rail, hold ladder and reference decoupler
.subckt array WWL_SEL0 WWL_SEL1 WWL_SEL2 WWL_SEL3 WWL_SEL4 WWL_SEL5 WWL_SEL6 WWL_SEL7 WWL_SEL8 WWL_SEL9 WWL_SEL10 WWL_SEL11 WWL_SEL12 WWL_SEL13 WWL_SEL14 WWL_SEL15
+ RWL_SEL0 RWL_SEL1 RWL_SEL2 RWL_SEL3 RWL_SEL4 RWL_SEL5 RWL_SEL6 RWL_SEL7 RWL_SEL8 RWL_SEL9 RWL_SEL10 RWL_SEL11 RWL_SEL12 RWL_SEL13 RWL_SEL14 RWL_SEL15
+ BOOST WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15
+ WEN HOLD PDIS SAE HB2 HB1 HB0 VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
XBOOST BOOST VNEG VDD VSS wwl_boost
XLADDER HB2 HB1 HB0 HB VDD VSS hold_ladder
XCREF VREF VSS cap_cmim w=17u l=17u                ; 430 ff, takes the charge of the 16 latches' reference switches at each sae edge

* row drivers
XWWL0 WWL_SEL0 VNEG WWL0 VDD VSS wwl_driver
XRWL0 RWL_SEL0 RWL0 VDD VSS rwl_driver
XWWL1 WWL_SEL1 VNEG WWL1 VDD VSS wwl_driver
XRWL1 RWL_SEL1 RWL1 VDD VSS rwl_driver
XWWL2 WWL_SEL2 VNEG WWL2 VDD VSS wwl_driver
XRWL2 RWL_SEL2 RWL2 VDD VSS rwl_driver
XWWL3 WWL_SEL3 VNEG WWL3 VDD VSS wwl_driver
XRWL3 RWL_SEL3 RWL3 VDD VSS rwl_driver
XWWL4 WWL_SEL4 VNEG WWL4 VDD VSS wwl_driver
XRWL4 RWL_SEL4 RWL4 VDD VSS rwl_driver
XWWL5 WWL_SEL5 VNEG WWL5 VDD VSS wwl_driver
XRWL5 RWL_SEL5 RWL5 VDD VSS rwl_driver
XWWL6 WWL_SEL6 VNEG WWL6 VDD VSS wwl_driver
XRWL6 RWL_SEL6 RWL6 VDD VSS rwl_driver
XWWL7 WWL_SEL7 VNEG WWL7 VDD VSS wwl_driver
XRWL7 RWL_SEL7 RWL7 VDD VSS rwl_driver
XWWL8 WWL_SEL8 VNEG WWL8 VDD VSS wwl_driver
XRWL8 RWL_SEL8 RWL8 VDD VSS rwl_driver
XWWL9 WWL_SEL9 VNEG WWL9 VDD VSS wwl_driver
XRWL9 RWL_SEL9 RWL9 VDD VSS rwl_driver
XWWL10 WWL_SEL10 VNEG WWL10 VDD VSS wwl_driver
XRWL10 RWL_SEL10 RWL10 VDD VSS rwl_driver
XWWL11 WWL_SEL11 VNEG WWL11 VDD VSS wwl_driver
XRWL11 RWL_SEL11 RWL11 VDD VSS rwl_driver
XWWL12 WWL_SEL12 VNEG WWL12 VDD VSS wwl_driver
XRWL12 RWL_SEL12 RWL12 VDD VSS rwl_driver
XWWL13 WWL_SEL13 VNEG WWL13 VDD VSS wwl_driver
XRWL13 RWL_SEL13 RWL13 VDD VSS rwl_driver
XWWL14 WWL_SEL14 VNEG WWL14 VDD VSS wwl_driver
XRWL14 RWL_SEL14 RWL14 VDD VSS rwl_driver
XWWL15 WWL_SEL15 VNEG WWL15 VDD VSS wwl_driver
XRWL15 RWL_SEL15 RWL15 VDD VSS rwl_driver

* estimated word line wire, 16 cells of 3 um at 0.15 ff/um
XWIREW0 WWL0 VSS cparasitic c=7.2f
XWIRER0 RWL0 VSS cparasitic c=7.2f
XWIREW1 WWL1 VSS cparasitic c=7.2f
XWIRER1 RWL1 VSS cparasitic c=7.2f
XWIREW2 WWL2 VSS cparasitic c=7.2f
XWIRER2 RWL2 VSS cparasitic c=7.2f
XWIREW3 WWL3 VSS cparasitic c=7.2f
XWIRER3 RWL3 VSS cparasitic c=7.2f
XWIREW4 WWL4 VSS cparasitic c=7.2f
XWIRER4 RWL4 VSS cparasitic c=7.2f
XWIREW5 WWL5 VSS cparasitic c=7.2f
XWIRER5 RWL5 VSS cparasitic c=7.2f
XWIREW6 WWL6 VSS cparasitic c=7.2f
XWIRER6 RWL6 VSS cparasitic c=7.2f
XWIREW7 WWL7 VSS cparasitic c=7.2f
XWIRER7 RWL7 VSS cparasitic c=7.2f
XWIREW8 WWL8 VSS cparasitic c=7.2f
XWIRER8 RWL8 VSS cparasitic c=7.2f
XWIREW9 WWL9 VSS cparasitic c=7.2f
XWIRER9 RWL9 VSS cparasitic c=7.2f
XWIREW10 WWL10 VSS cparasitic c=7.2f
XWIRER10 RWL10 VSS cparasitic c=7.2f
XWIREW11 WWL11 VSS cparasitic c=7.2f
XWIRER11 RWL11 VSS cparasitic c=7.2f
XWIREW12 WWL12 VSS cparasitic c=7.2f
XWIRER12 RWL12 VSS cparasitic c=7.2f
XWIREW13 WWL13 VSS cparasitic c=7.2f
XWIRER13 RWL13 VSS cparasitic c=7.2f
XWIREW14 WWL14 VSS cparasitic c=7.2f
XWIRER14 RWL14 VSS cparasitic c=7.2f
XWIREW15 WWL15 VSS cparasitic c=7.2f
XWIRER15 RWL15 VSS cparasitic c=7.2f

* columns
XCOL0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA0 WEN HOLD HB PDIS SAE VREF Q0 VDD VSS column
XCOL1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA1 WEN HOLD HB PDIS SAE VREF Q1 VDD VSS column
XCOL2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA2 WEN HOLD HB PDIS SAE VREF Q2 VDD VSS column
XCOL3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA3 WEN HOLD HB PDIS SAE VREF Q3 VDD VSS column
XCOL4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA4 WEN HOLD HB PDIS SAE VREF Q4 VDD VSS column
XCOL5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA5 WEN HOLD HB PDIS SAE VREF Q5 VDD VSS column
XCOL6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA6 WEN HOLD HB PDIS SAE VREF Q6 VDD VSS column
XCOL7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA7 WEN HOLD HB PDIS SAE VREF Q7 VDD VSS column
XCOL8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA8 WEN HOLD HB PDIS SAE VREF Q8 VDD VSS column
XCOL9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA9 WEN HOLD HB PDIS SAE VREF Q9 VDD VSS column
XCOL10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA10 WEN HOLD HB PDIS SAE VREF Q10 VDD VSS column
XCOL11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA11 WEN HOLD HB PDIS SAE VREF Q11 VDD VSS column
XCOL12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA12 WEN HOLD HB PDIS SAE VREF Q12 VDD VSS column
XCOL13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA13 WEN HOLD HB PDIS SAE VREF Q13 VDD VSS column
XCOL14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA14 WEN HOLD HB PDIS SAE VREF Q14 VDD VSS column
XCOL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA15 WEN HOLD HB PDIS SAE VREF Q15 VDD VSS column
.ends array
