* SmidgeRAM 64 x 4 near-threshold SRAM macro
* The periphery: pins, latches, phase generator, decoders and the output multiplexer, with the wire loads
* of its routes outside the drawn array. The array-facing nets are ports, so that a bench can place the
* array (schematic or extracted) beside it at its own top level. The supplies come first: ngspice 45 reads a
* net at the 100th place or later on an instance line as a parameter of the same name, so VDD there would
* become the parameter vdd of a bench (design notes, "Failures and fixes").
.subckt smidgeram_periphery VDD VDDA VSS CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ HS0 HS1 HS2 HS3 RGND0 RGND1 RGND2 RGND3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 PCH_N

* INPUTS AND OUTPUTS
XIO CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 LATCH_OPEN REN RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ CE_L WE_L RA0 RA1 RA2 RA3 CA0 CA1 DL0 DL1 DL2 DL3 VDD VSS smidgeram_io

* PHASES
XPHASE CLK CE_L WE_L LATCH_OPEN PCH_N WEN REN WREL_N VDD VSS smidgeram_phase_generator

* DECODERS
XROW RA0 RA1 RA2 RA3 WEN REN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS smidgeram_row_decoder
XCOL CA0 CA1 DL0 DL1 DL2 DL3 WEN REN WREL_N HS0 HS1 HS2 HS3 RGND0 RGND1 RGND2 RGND3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VDDA VSS smidgeram_column_decoder

* ESTIMATED WIRE LOADS
* Periphery routes across the 42 um array width at about 0.2 fF/um; HS and RGND also join their four columns.
* These wires lie outside the drawn array, so they stay estimates. PCH_N crosses the read columns inside the
* drawn array, whose extraction holds its wire, so it has no estimate here.
* Input pins run about 25 um from the macro edge to their latch or buffer.
CWPINCLK CLK VSS 5f
CWPINCE CE VSS 5f
CWPINWE WE VSS 5f
CWPINA0 A0 VSS 5f
CWPINA1 A1 VSS 5f
CWPINA2 A2 VSS 5f
CWPINA3 A3 VSS 5f
CWPINA4 A4 VSS 5f
CWPINA5 A5 VSS 5f
CWPIND0 D0 VSS 5f
CWPIND1 D1 VSS 5f
CWPIND2 D2 VSS 5f
CWPIND3 D3 VSS 5f
CWWEN WEN VSS 12f
CWREN REN VSS 12f
CWWREL WREL_N VSS 6f
CWLATCH LATCH_OPEN VSS 10f
CWHS0 HS0 VSS 8f
CWRGND0 RGND0 VSS 8f
CWHS1 HS1 VSS 8f
CWRGND1 RGND1 VSS 8f
CWHS2 HS2 VSS 8f
CWRGND2 RGND2 VSS 8f
CWHS3 HS3 VSS 8f
CWRGND3 RGND3 VSS 8f
CWRD0 RD0 VSS 3f
CWRD1 RD1 VSS 3f
CWRD2 RD2 VSS 3f
CWRD3 RD3 VSS 3f
CWRD4 RD4 VSS 3f
CWRD5 RD5 VSS 3f
CWRD6 RD6 VSS 3f
CWRD7 RD7 VSS 3f
CWRD8 RD8 VSS 3f
CWRD9 RD9 VSS 3f
CWRD10 RD10 VSS 3f
CWRD11 RD11 VSS 3f
CWRD12 RD12 VSS 3f
CWRD13 RD13 VSS 3f
CWRD14 RD14 VSS 3f
CWRD15 RD15 VSS 3f
.ends smidgeram_periphery

* The whole macro, for a user's simulation: the periphery and the schematic array.
.subckt smidgeram CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VDDA VSS
XPERIPHERY VDD VDDA VSS CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ HS0 HS1 HS2 HS3 RGND0 RGND1 RGND2 RGND3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 PCH_N smidgeram_periphery

* ARRAY
* HS and RGND of select c run down physical columns c, c+4, c+8 and c+12.
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ HS0 HS1 HS2 HS3 HS0 HS1 HS2 HS3 HS0 HS1 HS2 HS3 HS0 HS1 HS2 HS3
+ RGND0 RGND1 RGND2 RGND3 RGND0 RGND1 RGND2 RGND3 RGND0 RGND1 RGND2 RGND3 RGND0 RGND1 RGND2 RGND3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 PCH_N VDDA VSS smidgeram_array

.ends smidgeram
