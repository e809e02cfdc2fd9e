* asaki-hold macro
.subckt asaki_hold WWL_SEL0 WWL_SEL1 WWL_SEL2 WWL_SEL3 WWL_SEL4 WWL_SEL5 WWL_SEL6 WWL_SEL7 WWL_SEL8 WWL_SEL9 WWL_SEL10 WWL_SEL11 WWL_SEL12 WWL_SEL13 WWL_SEL14 WWL_SEL15
+ RWL_SEL0 RWL_SEL1 RWL_SEL2 RWL_SEL3 RWL_SEL4 RWL_SEL5 RWL_SEL6 RWL_SEL7 RWL_SEL8 RWL_SEL9 RWL_SEL10 RWL_SEL11 RWL_SEL12 RWL_SEL13 RWL_SEL14 RWL_SEL15
+ BOOST WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15
+ WEN HOLD PDIS SAE HB2 HB1 HB0 VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
XBUF WEN HOLD PDIS SAE WEN_A HOLD_A PDIS_A SAE_A VDD VSS line_buffers

XARRAY WWL_SEL0 WWL_SEL1 WWL_SEL2 WWL_SEL3 WWL_SEL4 WWL_SEL5 WWL_SEL6 WWL_SEL7 WWL_SEL8 WWL_SEL9 WWL_SEL10 WWL_SEL11 WWL_SEL12 WWL_SEL13 WWL_SEL14 WWL_SEL15
+ RWL_SEL0 RWL_SEL1 RWL_SEL2 RWL_SEL3 RWL_SEL4 RWL_SEL5 RWL_SEL6 RWL_SEL7 RWL_SEL8 RWL_SEL9 RWL_SEL10 RWL_SEL11 RWL_SEL12 RWL_SEL13 RWL_SEL14 RWL_SEL15
+ BOOST WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15
+ WEN_A HOLD_A PDIS_A SAE_A HB2 HB1 HB0 VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS array
.ends asaki_hold
