* SmidgeRAM input latches, column merge and output latches
.subckt smidgeram_io CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 LATCH_OPEN REN
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ CE_L WE_L RA0 RA1 RA2 RA3 CA0 CA1 DL0 DL1 DL2 DL3 VDD VSS

* INPUT LATCHES
XLCE_L CE LATCH_OPEN CE_L VDD VSS smidgeram_input_latch
XLWE_L WE LATCH_OPEN WE_L VDD VSS smidgeram_input_latch
XLCA0 A0 LATCH_OPEN CA0 VDD VSS smidgeram_input_latch
XLCA1 A1 LATCH_OPEN CA1 VDD VSS smidgeram_input_latch
XLRA0 A2 LATCH_OPEN RA0 VDD VSS smidgeram_input_latch
XLRA1 A3 LATCH_OPEN RA1 VDD VSS smidgeram_input_latch
XLRA2 A4 LATCH_OPEN RA2 VDD VSS smidgeram_input_latch
XLRA3 A5 LATCH_OPEN RA3 VDD VSS smidgeram_input_latch
XLDL0 D0 LATCH_OPEN DL0 VDD VSS smidgeram_input_latch
XLDL1 D1 LATCH_OPEN DL1 VDD VSS smidgeram_input_latch
XLDL2 D2 LATCH_OPEN DL2 VDD VSS smidgeram_input_latch
XLDL3 D3 LATCH_OPEN DL3 VDD VSS smidgeram_input_latch

* BIT 0 MERGE
XPM0A MRG0_S1 RD0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack, only restores after the precharge, not timed
XPM0B MRG0_S2 RD1 MRG0_S1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack
XPM0C MRG0_S3 RD2 MRG0_S2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack
XPM0D MRG0_N RD3 MRG0_S3 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack
XNM0A MRG0_N RD0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XNM0B MRG0_N RD1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XNM0C MRG0_N RD2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XNM0D MRG0_N RD3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XPMO0 MRG0 MRG0_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ drives one latch input, 2x the NMOS
XNMO0 MRG0 MRG0_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XQL0 MRG0 REN QL0 VDD VSS smidgeram_latch
XPQB0 QB0 QL0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ first buffer stage, about 1 fF
XNQB0 QB0 QL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XPQ0 Q0 QB0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ 10 fF pin load in 3 ns at ss
XNQ0 Q0 QB0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ half the PMOS for a balanced edge

* BIT 1 MERGE
XPM1A MRG1_S1 RD4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack, only restores after the precharge, not timed
XPM1B MRG1_S2 RD5 MRG1_S1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack
XPM1C MRG1_S3 RD6 MRG1_S2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack
XPM1D MRG1_N RD7 MRG1_S3 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack
XNM1A MRG1_N RD4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XNM1B MRG1_N RD5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XNM1C MRG1_N RD6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XNM1D MRG1_N RD7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XPMO1 MRG1 MRG1_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ drives one latch input, 2x the NMOS
XNMO1 MRG1 MRG1_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XQL1 MRG1 REN QL1 VDD VSS smidgeram_latch
XPQB1 QB1 QL1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ first buffer stage, about 1 fF
XNQB1 QB1 QL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XPQ1 Q1 QB1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ 10 fF pin load in 3 ns at ss
XNQ1 Q1 QB1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ half the PMOS for a balanced edge

* BIT 2 MERGE
XPM2A MRG2_S1 RD8 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack, only restores after the precharge, not timed
XPM2B MRG2_S2 RD9 MRG2_S1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack
XPM2C MRG2_S3 RD10 MRG2_S2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack
XPM2D MRG2_N RD11 MRG2_S3 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack
XNM2A MRG2_N RD8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XNM2B MRG2_N RD9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XNM2C MRG2_N RD10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XNM2D MRG2_N RD11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XPMO2 MRG2 MRG2_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ drives one latch input, 2x the NMOS
XNMO2 MRG2 MRG2_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XQL2 MRG2 REN QL2 VDD VSS smidgeram_latch
XPQB2 QB2 QL2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ first buffer stage, about 1 fF
XNQB2 QB2 QL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XPQ2 Q2 QB2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ 10 fF pin load in 3 ns at ss
XNQ2 Q2 QB2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ half the PMOS for a balanced edge

* BIT 3 MERGE
XPM3A MRG3_S1 RD12 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack, only restores after the precharge, not timed
XPM3B MRG3_S2 RD13 MRG3_S1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack
XPM3C MRG3_S3 RD14 MRG3_S2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack
XPM3D MRG3_N RD15 MRG3_S3 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NOR4 stack
XNM3A MRG3_N RD12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XNM3B MRG3_N RD13 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XNM3C MRG3_N RD14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XNM3D MRG3_N RD15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ single device on the timed RD rise, about 1 fF in 2 ns at ss
XPMO3 MRG3 MRG3_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ drives one latch input, 2x the NMOS
XNMO3 MRG3 MRG3_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XQL3 MRG3 REN QL3 VDD VSS smidgeram_latch
XPQB3 QB3 QL3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ first buffer stage, about 1 fF
XNQB3 QB3 QL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XPQ3 Q3 QB3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ 10 fF pin load in 3 ns at ss
XNQ3 Q3 QB3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ half the PMOS for a balanced edge
.ends
