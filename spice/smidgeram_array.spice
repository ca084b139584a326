* SmidgeRAM 16 x 16 array, typed out by spice/gen_array.py; edit the script, not this file
.subckt smidgeram_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 HS0 HS1 HS2 HS3 HS4 HS5 HS6 HS7 HS8 HS9 HS10 HS11 HS12 HS13 HS14 HS15 RGND0 RGND1 RGND2 RGND3 RGND4 RGND5 RGND6 RGND7 RGND8 RGND9 RGND10 RGND11 RGND12 RGND13 RGND14 RGND15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 PCH_N VDDA VSS

* CELLS
XR0C0 BL0 BLB0 WL0 HS0 RWL0 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR0C1 BL1 BLB1 WL0 HS1 RWL0 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR0C2 BL2 BLB2 WL0 HS2 RWL0 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR0C3 BL3 BLB3 WL0 HS3 RWL0 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR0C4 BL4 BLB4 WL0 HS4 RWL0 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR0C5 BL5 BLB5 WL0 HS5 RWL0 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR0C6 BL6 BLB6 WL0 HS6 RWL0 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR0C7 BL7 BLB7 WL0 HS7 RWL0 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR0C8 BL8 BLB8 WL0 HS8 RWL0 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR0C9 BL9 BLB9 WL0 HS9 RWL0 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR0C10 BL10 BLB10 WL0 HS10 RWL0 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR0C11 BL11 BLB11 WL0 HS11 RWL0 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR0C12 BL12 BLB12 WL0 HS12 RWL0 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR0C13 BL13 BLB13 WL0 HS13 RWL0 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR0C14 BL14 BLB14 WL0 HS14 RWL0 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR0C15 BL15 BLB15 WL0 HS15 RWL0 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR1C0 BL0 BLB0 WL1 HS0 RWL1 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR1C1 BL1 BLB1 WL1 HS1 RWL1 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR1C2 BL2 BLB2 WL1 HS2 RWL1 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR1C3 BL3 BLB3 WL1 HS3 RWL1 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR1C4 BL4 BLB4 WL1 HS4 RWL1 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR1C5 BL5 BLB5 WL1 HS5 RWL1 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR1C6 BL6 BLB6 WL1 HS6 RWL1 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR1C7 BL7 BLB7 WL1 HS7 RWL1 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR1C8 BL8 BLB8 WL1 HS8 RWL1 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR1C9 BL9 BLB9 WL1 HS9 RWL1 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR1C10 BL10 BLB10 WL1 HS10 RWL1 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR1C11 BL11 BLB11 WL1 HS11 RWL1 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR1C12 BL12 BLB12 WL1 HS12 RWL1 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR1C13 BL13 BLB13 WL1 HS13 RWL1 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR1C14 BL14 BLB14 WL1 HS14 RWL1 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR1C15 BL15 BLB15 WL1 HS15 RWL1 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR2C0 BL0 BLB0 WL2 HS0 RWL2 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR2C1 BL1 BLB1 WL2 HS1 RWL2 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR2C2 BL2 BLB2 WL2 HS2 RWL2 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR2C3 BL3 BLB3 WL2 HS3 RWL2 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR2C4 BL4 BLB4 WL2 HS4 RWL2 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR2C5 BL5 BLB5 WL2 HS5 RWL2 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR2C6 BL6 BLB6 WL2 HS6 RWL2 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR2C7 BL7 BLB7 WL2 HS7 RWL2 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR2C8 BL8 BLB8 WL2 HS8 RWL2 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR2C9 BL9 BLB9 WL2 HS9 RWL2 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR2C10 BL10 BLB10 WL2 HS10 RWL2 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR2C11 BL11 BLB11 WL2 HS11 RWL2 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR2C12 BL12 BLB12 WL2 HS12 RWL2 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR2C13 BL13 BLB13 WL2 HS13 RWL2 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR2C14 BL14 BLB14 WL2 HS14 RWL2 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR2C15 BL15 BLB15 WL2 HS15 RWL2 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR3C0 BL0 BLB0 WL3 HS0 RWL3 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR3C1 BL1 BLB1 WL3 HS1 RWL3 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR3C2 BL2 BLB2 WL3 HS2 RWL3 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR3C3 BL3 BLB3 WL3 HS3 RWL3 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR3C4 BL4 BLB4 WL3 HS4 RWL3 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR3C5 BL5 BLB5 WL3 HS5 RWL3 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR3C6 BL6 BLB6 WL3 HS6 RWL3 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR3C7 BL7 BLB7 WL3 HS7 RWL3 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR3C8 BL8 BLB8 WL3 HS8 RWL3 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR3C9 BL9 BLB9 WL3 HS9 RWL3 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR3C10 BL10 BLB10 WL3 HS10 RWL3 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR3C11 BL11 BLB11 WL3 HS11 RWL3 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR3C12 BL12 BLB12 WL3 HS12 RWL3 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR3C13 BL13 BLB13 WL3 HS13 RWL3 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR3C14 BL14 BLB14 WL3 HS14 RWL3 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR3C15 BL15 BLB15 WL3 HS15 RWL3 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR4C0 BL0 BLB0 WL4 HS0 RWL4 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR4C1 BL1 BLB1 WL4 HS1 RWL4 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR4C2 BL2 BLB2 WL4 HS2 RWL4 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR4C3 BL3 BLB3 WL4 HS3 RWL4 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR4C4 BL4 BLB4 WL4 HS4 RWL4 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR4C5 BL5 BLB5 WL4 HS5 RWL4 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR4C6 BL6 BLB6 WL4 HS6 RWL4 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR4C7 BL7 BLB7 WL4 HS7 RWL4 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR4C8 BL8 BLB8 WL4 HS8 RWL4 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR4C9 BL9 BLB9 WL4 HS9 RWL4 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR4C10 BL10 BLB10 WL4 HS10 RWL4 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR4C11 BL11 BLB11 WL4 HS11 RWL4 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR4C12 BL12 BLB12 WL4 HS12 RWL4 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR4C13 BL13 BLB13 WL4 HS13 RWL4 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR4C14 BL14 BLB14 WL4 HS14 RWL4 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR4C15 BL15 BLB15 WL4 HS15 RWL4 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR5C0 BL0 BLB0 WL5 HS0 RWL5 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR5C1 BL1 BLB1 WL5 HS1 RWL5 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR5C2 BL2 BLB2 WL5 HS2 RWL5 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR5C3 BL3 BLB3 WL5 HS3 RWL5 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR5C4 BL4 BLB4 WL5 HS4 RWL5 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR5C5 BL5 BLB5 WL5 HS5 RWL5 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR5C6 BL6 BLB6 WL5 HS6 RWL5 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR5C7 BL7 BLB7 WL5 HS7 RWL5 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR5C8 BL8 BLB8 WL5 HS8 RWL5 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR5C9 BL9 BLB9 WL5 HS9 RWL5 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR5C10 BL10 BLB10 WL5 HS10 RWL5 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR5C11 BL11 BLB11 WL5 HS11 RWL5 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR5C12 BL12 BLB12 WL5 HS12 RWL5 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR5C13 BL13 BLB13 WL5 HS13 RWL5 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR5C14 BL14 BLB14 WL5 HS14 RWL5 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR5C15 BL15 BLB15 WL5 HS15 RWL5 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR6C0 BL0 BLB0 WL6 HS0 RWL6 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR6C1 BL1 BLB1 WL6 HS1 RWL6 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR6C2 BL2 BLB2 WL6 HS2 RWL6 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR6C3 BL3 BLB3 WL6 HS3 RWL6 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR6C4 BL4 BLB4 WL6 HS4 RWL6 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR6C5 BL5 BLB5 WL6 HS5 RWL6 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR6C6 BL6 BLB6 WL6 HS6 RWL6 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR6C7 BL7 BLB7 WL6 HS7 RWL6 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR6C8 BL8 BLB8 WL6 HS8 RWL6 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR6C9 BL9 BLB9 WL6 HS9 RWL6 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR6C10 BL10 BLB10 WL6 HS10 RWL6 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR6C11 BL11 BLB11 WL6 HS11 RWL6 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR6C12 BL12 BLB12 WL6 HS12 RWL6 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR6C13 BL13 BLB13 WL6 HS13 RWL6 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR6C14 BL14 BLB14 WL6 HS14 RWL6 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR6C15 BL15 BLB15 WL6 HS15 RWL6 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR7C0 BL0 BLB0 WL7 HS0 RWL7 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR7C1 BL1 BLB1 WL7 HS1 RWL7 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR7C2 BL2 BLB2 WL7 HS2 RWL7 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR7C3 BL3 BLB3 WL7 HS3 RWL7 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR7C4 BL4 BLB4 WL7 HS4 RWL7 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR7C5 BL5 BLB5 WL7 HS5 RWL7 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR7C6 BL6 BLB6 WL7 HS6 RWL7 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR7C7 BL7 BLB7 WL7 HS7 RWL7 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR7C8 BL8 BLB8 WL7 HS8 RWL7 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR7C9 BL9 BLB9 WL7 HS9 RWL7 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR7C10 BL10 BLB10 WL7 HS10 RWL7 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR7C11 BL11 BLB11 WL7 HS11 RWL7 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR7C12 BL12 BLB12 WL7 HS12 RWL7 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR7C13 BL13 BLB13 WL7 HS13 RWL7 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR7C14 BL14 BLB14 WL7 HS14 RWL7 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR7C15 BL15 BLB15 WL7 HS15 RWL7 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR8C0 BL0 BLB0 WL8 HS0 RWL8 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR8C1 BL1 BLB1 WL8 HS1 RWL8 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR8C2 BL2 BLB2 WL8 HS2 RWL8 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR8C3 BL3 BLB3 WL8 HS3 RWL8 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR8C4 BL4 BLB4 WL8 HS4 RWL8 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR8C5 BL5 BLB5 WL8 HS5 RWL8 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR8C6 BL6 BLB6 WL8 HS6 RWL8 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR8C7 BL7 BLB7 WL8 HS7 RWL8 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR8C8 BL8 BLB8 WL8 HS8 RWL8 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR8C9 BL9 BLB9 WL8 HS9 RWL8 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR8C10 BL10 BLB10 WL8 HS10 RWL8 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR8C11 BL11 BLB11 WL8 HS11 RWL8 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR8C12 BL12 BLB12 WL8 HS12 RWL8 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR8C13 BL13 BLB13 WL8 HS13 RWL8 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR8C14 BL14 BLB14 WL8 HS14 RWL8 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR8C15 BL15 BLB15 WL8 HS15 RWL8 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR9C0 BL0 BLB0 WL9 HS0 RWL9 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR9C1 BL1 BLB1 WL9 HS1 RWL9 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR9C2 BL2 BLB2 WL9 HS2 RWL9 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR9C3 BL3 BLB3 WL9 HS3 RWL9 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR9C4 BL4 BLB4 WL9 HS4 RWL9 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR9C5 BL5 BLB5 WL9 HS5 RWL9 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR9C6 BL6 BLB6 WL9 HS6 RWL9 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR9C7 BL7 BLB7 WL9 HS7 RWL9 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR9C8 BL8 BLB8 WL9 HS8 RWL9 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR9C9 BL9 BLB9 WL9 HS9 RWL9 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR9C10 BL10 BLB10 WL9 HS10 RWL9 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR9C11 BL11 BLB11 WL9 HS11 RWL9 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR9C12 BL12 BLB12 WL9 HS12 RWL9 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR9C13 BL13 BLB13 WL9 HS13 RWL9 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR9C14 BL14 BLB14 WL9 HS14 RWL9 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR9C15 BL15 BLB15 WL9 HS15 RWL9 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR10C0 BL0 BLB0 WL10 HS0 RWL10 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR10C1 BL1 BLB1 WL10 HS1 RWL10 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR10C2 BL2 BLB2 WL10 HS2 RWL10 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR10C3 BL3 BLB3 WL10 HS3 RWL10 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR10C4 BL4 BLB4 WL10 HS4 RWL10 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR10C5 BL5 BLB5 WL10 HS5 RWL10 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR10C6 BL6 BLB6 WL10 HS6 RWL10 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR10C7 BL7 BLB7 WL10 HS7 RWL10 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR10C8 BL8 BLB8 WL10 HS8 RWL10 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR10C9 BL9 BLB9 WL10 HS9 RWL10 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR10C10 BL10 BLB10 WL10 HS10 RWL10 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR10C11 BL11 BLB11 WL10 HS11 RWL10 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR10C12 BL12 BLB12 WL10 HS12 RWL10 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR10C13 BL13 BLB13 WL10 HS13 RWL10 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR10C14 BL14 BLB14 WL10 HS14 RWL10 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR10C15 BL15 BLB15 WL10 HS15 RWL10 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR11C0 BL0 BLB0 WL11 HS0 RWL11 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR11C1 BL1 BLB1 WL11 HS1 RWL11 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR11C2 BL2 BLB2 WL11 HS2 RWL11 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR11C3 BL3 BLB3 WL11 HS3 RWL11 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR11C4 BL4 BLB4 WL11 HS4 RWL11 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR11C5 BL5 BLB5 WL11 HS5 RWL11 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR11C6 BL6 BLB6 WL11 HS6 RWL11 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR11C7 BL7 BLB7 WL11 HS7 RWL11 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR11C8 BL8 BLB8 WL11 HS8 RWL11 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR11C9 BL9 BLB9 WL11 HS9 RWL11 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR11C10 BL10 BLB10 WL11 HS10 RWL11 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR11C11 BL11 BLB11 WL11 HS11 RWL11 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR11C12 BL12 BLB12 WL11 HS12 RWL11 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR11C13 BL13 BLB13 WL11 HS13 RWL11 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR11C14 BL14 BLB14 WL11 HS14 RWL11 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR11C15 BL15 BLB15 WL11 HS15 RWL11 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR12C0 BL0 BLB0 WL12 HS0 RWL12 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR12C1 BL1 BLB1 WL12 HS1 RWL12 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR12C2 BL2 BLB2 WL12 HS2 RWL12 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR12C3 BL3 BLB3 WL12 HS3 RWL12 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR12C4 BL4 BLB4 WL12 HS4 RWL12 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR12C5 BL5 BLB5 WL12 HS5 RWL12 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR12C6 BL6 BLB6 WL12 HS6 RWL12 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR12C7 BL7 BLB7 WL12 HS7 RWL12 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR12C8 BL8 BLB8 WL12 HS8 RWL12 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR12C9 BL9 BLB9 WL12 HS9 RWL12 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR12C10 BL10 BLB10 WL12 HS10 RWL12 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR12C11 BL11 BLB11 WL12 HS11 RWL12 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR12C12 BL12 BLB12 WL12 HS12 RWL12 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR12C13 BL13 BLB13 WL12 HS13 RWL12 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR12C14 BL14 BLB14 WL12 HS14 RWL12 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR12C15 BL15 BLB15 WL12 HS15 RWL12 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR13C0 BL0 BLB0 WL13 HS0 RWL13 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR13C1 BL1 BLB1 WL13 HS1 RWL13 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR13C2 BL2 BLB2 WL13 HS2 RWL13 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR13C3 BL3 BLB3 WL13 HS3 RWL13 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR13C4 BL4 BLB4 WL13 HS4 RWL13 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR13C5 BL5 BLB5 WL13 HS5 RWL13 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR13C6 BL6 BLB6 WL13 HS6 RWL13 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR13C7 BL7 BLB7 WL13 HS7 RWL13 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR13C8 BL8 BLB8 WL13 HS8 RWL13 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR13C9 BL9 BLB9 WL13 HS9 RWL13 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR13C10 BL10 BLB10 WL13 HS10 RWL13 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR13C11 BL11 BLB11 WL13 HS11 RWL13 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR13C12 BL12 BLB12 WL13 HS12 RWL13 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR13C13 BL13 BLB13 WL13 HS13 RWL13 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR13C14 BL14 BLB14 WL13 HS14 RWL13 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR13C15 BL15 BLB15 WL13 HS15 RWL13 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR14C0 BL0 BLB0 WL14 HS0 RWL14 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR14C1 BL1 BLB1 WL14 HS1 RWL14 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR14C2 BL2 BLB2 WL14 HS2 RWL14 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR14C3 BL3 BLB3 WL14 HS3 RWL14 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR14C4 BL4 BLB4 WL14 HS4 RWL14 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR14C5 BL5 BLB5 WL14 HS5 RWL14 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR14C6 BL6 BLB6 WL14 HS6 RWL14 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR14C7 BL7 BLB7 WL14 HS7 RWL14 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR14C8 BL8 BLB8 WL14 HS8 RWL14 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR14C9 BL9 BLB9 WL14 HS9 RWL14 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR14C10 BL10 BLB10 WL14 HS10 RWL14 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR14C11 BL11 BLB11 WL14 HS11 RWL14 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR14C12 BL12 BLB12 WL14 HS12 RWL14 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR14C13 BL13 BLB13 WL14 HS13 RWL14 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR14C14 BL14 BLB14 WL14 HS14 RWL14 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR14C15 BL15 BLB15 WL14 HS15 RWL14 RBL15 RGND15 VDDA VSS smidgeram_bitcell
XR15C0 BL0 BLB0 WL15 HS0 RWL15 RBL0 RGND0 VDDA VSS smidgeram_bitcell
XR15C1 BL1 BLB1 WL15 HS1 RWL15 RBL1 RGND1 VDDA VSS smidgeram_bitcell
XR15C2 BL2 BLB2 WL15 HS2 RWL15 RBL2 RGND2 VDDA VSS smidgeram_bitcell
XR15C3 BL3 BLB3 WL15 HS3 RWL15 RBL3 RGND3 VDDA VSS smidgeram_bitcell
XR15C4 BL4 BLB4 WL15 HS4 RWL15 RBL4 RGND4 VDDA VSS smidgeram_bitcell
XR15C5 BL5 BLB5 WL15 HS5 RWL15 RBL5 RGND5 VDDA VSS smidgeram_bitcell
XR15C6 BL6 BLB6 WL15 HS6 RWL15 RBL6 RGND6 VDDA VSS smidgeram_bitcell
XR15C7 BL7 BLB7 WL15 HS7 RWL15 RBL7 RGND7 VDDA VSS smidgeram_bitcell
XR15C8 BL8 BLB8 WL15 HS8 RWL15 RBL8 RGND8 VDDA VSS smidgeram_bitcell
XR15C9 BL9 BLB9 WL15 HS9 RWL15 RBL9 RGND9 VDDA VSS smidgeram_bitcell
XR15C10 BL10 BLB10 WL15 HS10 RWL15 RBL10 RGND10 VDDA VSS smidgeram_bitcell
XR15C11 BL11 BLB11 WL15 HS11 RWL15 RBL11 RGND11 VDDA VSS smidgeram_bitcell
XR15C12 BL12 BLB12 WL15 HS12 RWL15 RBL12 RGND12 VDDA VSS smidgeram_bitcell
XR15C13 BL13 BLB13 WL15 HS13 RWL15 RBL13 RGND13 VDDA VSS smidgeram_bitcell
XR15C14 BL14 BLB14 WL15 HS14 RWL15 RBL14 RGND14 VDDA VSS smidgeram_bitcell
XR15C15 BL15 BLB15 WL15 HS15 RWL15 RBL15 RGND15 VDDA VSS smidgeram_bitcell

* READ COLUMNS
XRC0 RBL0 PCH_N RD0 VDDA VSS smidgeram_read_column
XRC1 RBL1 PCH_N RD1 VDDA VSS smidgeram_read_column
XRC2 RBL2 PCH_N RD2 VDDA VSS smidgeram_read_column
XRC3 RBL3 PCH_N RD3 VDDA VSS smidgeram_read_column
XRC4 RBL4 PCH_N RD4 VDDA VSS smidgeram_read_column
XRC5 RBL5 PCH_N RD5 VDDA VSS smidgeram_read_column
XRC6 RBL6 PCH_N RD6 VDDA VSS smidgeram_read_column
XRC7 RBL7 PCH_N RD7 VDDA VSS smidgeram_read_column
XRC8 RBL8 PCH_N RD8 VDDA VSS smidgeram_read_column
XRC9 RBL9 PCH_N RD9 VDDA VSS smidgeram_read_column
XRC10 RBL10 PCH_N RD10 VDDA VSS smidgeram_read_column
XRC11 RBL11 PCH_N RD11 VDDA VSS smidgeram_read_column
XRC12 RBL12 PCH_N RD12 VDDA VSS smidgeram_read_column
XRC13 RBL13 PCH_N RD13 VDDA VSS smidgeram_read_column
XRC14 RBL14 PCH_N RD14 VDDA VSS smidgeram_read_column
XRC15 RBL15 PCH_N RD15 VDDA VSS smidgeram_read_column
.ends smidgeram_array
