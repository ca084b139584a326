* output_path: clock and REN drivers, merges and output latches through the corner checkerboard, typed out by benches/gen_macro_benches.py; edit the script, not this deck
.include spice/smidgeram.spice
.include spice/smidgeram_io.spice

VDD VDD_PIN 0 {vdd}
VDDA VDDA 0 {vdd}
VCLK CLK_SRC 0 pulse(0 {vdd} 245n 10n 10n 240n 500n)
RCLK CLK_SRC CLK 20k
XM VDD_PIN VDDA 0 CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ HS0 HS1 HS2 HS3 RGND0 RGND1 RGND2 RGND3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 PCH_N
+ smidgeram_periphery
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f
VCE CE_SRC 0 pwl(0 {vdd*(1-(1))}
+ 205n {vdd*(1-(1))} 215n {vdd*(1)}
+ 285n {vdd*(1)} 295n {vdd*(1-(1))}
+ 705n {vdd*(1-(1))} 715n {vdd*(1)}
+ 785n {vdd*(1)} 795n {vdd*(1-(1))}
+ 1205n {vdd*(1-(1))} 1215n {vdd*(1)}
+ 1285n {vdd*(1)} 1295n {vdd*(1-(1))}
+ 1705n {vdd*(1-(1))} 1715n {vdd*(1)}
+ 1785n {vdd*(1)} 1795n {vdd*(1-(1))}
+ 2205n {vdd*(1-(1))} 2215n {vdd*(1)}
+ 2285n {vdd*(1)} 2295n {vdd*(1-(1))}
+ 2705n {vdd*(1-(1))} 2715n {vdd*(1)}
+ 2785n {vdd*(1)} 2795n {vdd*(1-(1))}
+ 3205n {vdd*(1-(1))} 3215n {vdd*(1)}
+ 3285n {vdd*(1)} 3295n {vdd*(1-(1))}
+ 3705n {vdd*(1-(1))} 3715n {vdd*(1)}
+ 3785n {vdd*(1)} 3795n {vdd*(1-(1))}
+ 4205n {vdd*(1-(1))} 4215n {vdd*(1)}
+ 4285n {vdd*(1)} 4295n {vdd*(1-(1))}
+ 4705n {vdd*(1-(1))} 4715n {vdd*(1)}
+ 4785n {vdd*(1)} 4795n {vdd*(1-(1))}
+ 5205n {vdd*(1-(1))} 5215n {vdd*(1)}
+ 5285n {vdd*(1)} 5295n {vdd*(1-(1))}
+ 5705n {vdd*(1-(1))} 5715n {vdd*(1)}
+ 5785n {vdd*(1)} 5795n {vdd*(1-(1))}
+ 6205n {vdd*(1-(1))} 6215n {vdd*(1)}
+ 6285n {vdd*(1)} 6295n {vdd*(1-(1))}
+ 6705n {vdd*(1-(1))} 6715n {vdd*(1)}
+ 6785n {vdd*(1)} 6795n {vdd*(1-(1))}
+ 7205n {vdd*(1-(1))} 7215n {vdd*(1)}
+ 7285n {vdd*(1)} 7295n {vdd*(1-(1))}
+ 7705n {vdd*(1-(1))} 7715n {vdd*(1)}
+ 7785n {vdd*(1)} 7795n {vdd*(1-(1))}
+ )
RCE CE_SRC CE 20k
VWE WE_SRC 0 pwl(0 {vdd*(1-(1))}
+ 205n {vdd*(1-(1))} 215n {vdd*(1)}
+ 285n {vdd*(1)} 295n {vdd*(1-(1))}
+ 705n {vdd*(1-(1))} 715n {vdd*(1)}
+ 785n {vdd*(1)} 795n {vdd*(1-(1))}
+ 1205n {vdd*(1-(1))} 1215n {vdd*(1)}
+ 1285n {vdd*(1)} 1295n {vdd*(1-(1))}
+ 1705n {vdd*(1-(1))} 1715n {vdd*(1)}
+ 1785n {vdd*(1)} 1795n {vdd*(1-(1))}
+ 2205n {vdd*(1-(1))} 2215n {vdd*(1)}
+ 2285n {vdd*(1)} 2295n {vdd*(1-(1))}
+ 2705n {vdd*(1-(1))} 2715n {vdd*(1)}
+ 2785n {vdd*(1)} 2795n {vdd*(1-(1))}
+ 3205n {vdd*(1-(1))} 3215n {vdd*(1)}
+ 3285n {vdd*(1)} 3295n {vdd*(1-(1))}
+ 3705n {vdd*(1-(1))} 3715n {vdd*(1)}
+ 3785n {vdd*(1)} 3795n {vdd*(1-(1))}
+ 4205n {vdd*(1-(1))} 4215n {vdd*(0)}
+ 4285n {vdd*(0)} 4295n {vdd*(1-(0))}
+ 4705n {vdd*(1-(0))} 4715n {vdd*(0)}
+ 4785n {vdd*(0)} 4795n {vdd*(1-(0))}
+ 5205n {vdd*(1-(0))} 5215n {vdd*(0)}
+ 5285n {vdd*(0)} 5295n {vdd*(1-(0))}
+ 5705n {vdd*(1-(0))} 5715n {vdd*(0)}
+ 5785n {vdd*(0)} 5795n {vdd*(1-(0))}
+ 6205n {vdd*(1-(0))} 6215n {vdd*(0)}
+ 6285n {vdd*(0)} 6295n {vdd*(1-(0))}
+ 6705n {vdd*(1-(0))} 6715n {vdd*(0)}
+ 6785n {vdd*(0)} 6795n {vdd*(1-(0))}
+ 7205n {vdd*(1-(0))} 7215n {vdd*(0)}
+ 7285n {vdd*(0)} 7295n {vdd*(1-(0))}
+ 7705n {vdd*(1-(0))} 7715n {vdd*(0)}
+ 7785n {vdd*(0)} 7795n {vdd*(1-(0))}
+ )
RWE WE_SRC WE 20k
VA0 A0_SRC 0 pwl(0 {vdd*(1-(0))}
+ 205n {vdd*(1-(0))} 215n {vdd*(0)}
+ 285n {vdd*(0)} 295n {vdd*(1-(0))}
+ 705n {vdd*(1-(0))} 715n {vdd*(0)}
+ 785n {vdd*(0)} 795n {vdd*(1-(0))}
+ 1205n {vdd*(1-(0))} 1215n {vdd*(1)}
+ 1285n {vdd*(1)} 1295n {vdd*(1-(1))}
+ 1705n {vdd*(1-(1))} 1715n {vdd*(1)}
+ 1785n {vdd*(1)} 1795n {vdd*(1-(1))}
+ 2205n {vdd*(1-(1))} 2215n {vdd*(0)}
+ 2285n {vdd*(0)} 2295n {vdd*(1-(0))}
+ 2705n {vdd*(1-(0))} 2715n {vdd*(0)}
+ 2785n {vdd*(0)} 2795n {vdd*(1-(0))}
+ 3205n {vdd*(1-(0))} 3215n {vdd*(1)}
+ 3285n {vdd*(1)} 3295n {vdd*(1-(1))}
+ 3705n {vdd*(1-(1))} 3715n {vdd*(1)}
+ 3785n {vdd*(1)} 3795n {vdd*(1-(1))}
+ 4205n {vdd*(1-(1))} 4215n {vdd*(0)}
+ 4285n {vdd*(0)} 4295n {vdd*(1-(0))}
+ 4705n {vdd*(1-(0))} 4715n {vdd*(0)}
+ 4785n {vdd*(0)} 4795n {vdd*(1-(0))}
+ 5205n {vdd*(1-(0))} 5215n {vdd*(1)}
+ 5285n {vdd*(1)} 5295n {vdd*(1-(1))}
+ 5705n {vdd*(1-(1))} 5715n {vdd*(1)}
+ 5785n {vdd*(1)} 5795n {vdd*(1-(1))}
+ 6205n {vdd*(1-(1))} 6215n {vdd*(0)}
+ 6285n {vdd*(0)} 6295n {vdd*(1-(0))}
+ 6705n {vdd*(1-(0))} 6715n {vdd*(0)}
+ 6785n {vdd*(0)} 6795n {vdd*(1-(0))}
+ 7205n {vdd*(1-(0))} 7215n {vdd*(1)}
+ 7285n {vdd*(1)} 7295n {vdd*(1-(1))}
+ 7705n {vdd*(1-(1))} 7715n {vdd*(1)}
+ 7785n {vdd*(1)} 7795n {vdd*(1-(1))}
+ )
RA0 A0_SRC A0 20k
VA1 A1_SRC 0 pwl(0 {vdd*(1-(0))}
+ 205n {vdd*(1-(0))} 215n {vdd*(0)}
+ 285n {vdd*(0)} 295n {vdd*(1-(0))}
+ 705n {vdd*(1-(0))} 715n {vdd*(0)}
+ 785n {vdd*(0)} 795n {vdd*(1-(0))}
+ 1205n {vdd*(1-(0))} 1215n {vdd*(0)}
+ 1285n {vdd*(0)} 1295n {vdd*(1-(0))}
+ 1705n {vdd*(1-(0))} 1715n {vdd*(0)}
+ 1785n {vdd*(0)} 1795n {vdd*(1-(0))}
+ 2205n {vdd*(1-(0))} 2215n {vdd*(1)}
+ 2285n {vdd*(1)} 2295n {vdd*(1-(1))}
+ 2705n {vdd*(1-(1))} 2715n {vdd*(1)}
+ 2785n {vdd*(1)} 2795n {vdd*(1-(1))}
+ 3205n {vdd*(1-(1))} 3215n {vdd*(1)}
+ 3285n {vdd*(1)} 3295n {vdd*(1-(1))}
+ 3705n {vdd*(1-(1))} 3715n {vdd*(1)}
+ 3785n {vdd*(1)} 3795n {vdd*(1-(1))}
+ 4205n {vdd*(1-(1))} 4215n {vdd*(0)}
+ 4285n {vdd*(0)} 4295n {vdd*(1-(0))}
+ 4705n {vdd*(1-(0))} 4715n {vdd*(0)}
+ 4785n {vdd*(0)} 4795n {vdd*(1-(0))}
+ 5205n {vdd*(1-(0))} 5215n {vdd*(0)}
+ 5285n {vdd*(0)} 5295n {vdd*(1-(0))}
+ 5705n {vdd*(1-(0))} 5715n {vdd*(0)}
+ 5785n {vdd*(0)} 5795n {vdd*(1-(0))}
+ 6205n {vdd*(1-(0))} 6215n {vdd*(1)}
+ 6285n {vdd*(1)} 6295n {vdd*(1-(1))}
+ 6705n {vdd*(1-(1))} 6715n {vdd*(1)}
+ 6785n {vdd*(1)} 6795n {vdd*(1-(1))}
+ 7205n {vdd*(1-(1))} 7215n {vdd*(1)}
+ 7285n {vdd*(1)} 7295n {vdd*(1-(1))}
+ 7705n {vdd*(1-(1))} 7715n {vdd*(1)}
+ 7785n {vdd*(1)} 7795n {vdd*(1-(1))}
+ )
RA1 A1_SRC A1 20k
VA2 A2_SRC 0 pwl(0 {vdd*(1-(0))}
+ 205n {vdd*(1-(0))} 215n {vdd*(0)}
+ 285n {vdd*(0)} 295n {vdd*(1-(0))}
+ 705n {vdd*(1-(0))} 715n {vdd*(1)}
+ 785n {vdd*(1)} 795n {vdd*(1-(1))}
+ 1205n {vdd*(1-(1))} 1215n {vdd*(0)}
+ 1285n {vdd*(0)} 1295n {vdd*(1-(0))}
+ 1705n {vdd*(1-(0))} 1715n {vdd*(1)}
+ 1785n {vdd*(1)} 1795n {vdd*(1-(1))}
+ 2205n {vdd*(1-(1))} 2215n {vdd*(0)}
+ 2285n {vdd*(0)} 2295n {vdd*(1-(0))}
+ 2705n {vdd*(1-(0))} 2715n {vdd*(1)}
+ 2785n {vdd*(1)} 2795n {vdd*(1-(1))}
+ 3205n {vdd*(1-(1))} 3215n {vdd*(0)}
+ 3285n {vdd*(0)} 3295n {vdd*(1-(0))}
+ 3705n {vdd*(1-(0))} 3715n {vdd*(1)}
+ 3785n {vdd*(1)} 3795n {vdd*(1-(1))}
+ 4205n {vdd*(1-(1))} 4215n {vdd*(0)}
+ 4285n {vdd*(0)} 4295n {vdd*(1-(0))}
+ 4705n {vdd*(1-(0))} 4715n {vdd*(1)}
+ 4785n {vdd*(1)} 4795n {vdd*(1-(1))}
+ 5205n {vdd*(1-(1))} 5215n {vdd*(0)}
+ 5285n {vdd*(0)} 5295n {vdd*(1-(0))}
+ 5705n {vdd*(1-(0))} 5715n {vdd*(1)}
+ 5785n {vdd*(1)} 5795n {vdd*(1-(1))}
+ 6205n {vdd*(1-(1))} 6215n {vdd*(0)}
+ 6285n {vdd*(0)} 6295n {vdd*(1-(0))}
+ 6705n {vdd*(1-(0))} 6715n {vdd*(1)}
+ 6785n {vdd*(1)} 6795n {vdd*(1-(1))}
+ 7205n {vdd*(1-(1))} 7215n {vdd*(0)}
+ 7285n {vdd*(0)} 7295n {vdd*(1-(0))}
+ 7705n {vdd*(1-(0))} 7715n {vdd*(1)}
+ 7785n {vdd*(1)} 7795n {vdd*(1-(1))}
+ )
RA2 A2_SRC A2 20k
VA3 A3_SRC 0 pwl(0 {vdd*(1-(0))}
+ 205n {vdd*(1-(0))} 215n {vdd*(0)}
+ 285n {vdd*(0)} 295n {vdd*(1-(0))}
+ 705n {vdd*(1-(0))} 715n {vdd*(1)}
+ 785n {vdd*(1)} 795n {vdd*(1-(1))}
+ 1205n {vdd*(1-(1))} 1215n {vdd*(0)}
+ 1285n {vdd*(0)} 1295n {vdd*(1-(0))}
+ 1705n {vdd*(1-(0))} 1715n {vdd*(1)}
+ 1785n {vdd*(1)} 1795n {vdd*(1-(1))}
+ 2205n {vdd*(1-(1))} 2215n {vdd*(0)}
+ 2285n {vdd*(0)} 2295n {vdd*(1-(0))}
+ 2705n {vdd*(1-(0))} 2715n {vdd*(1)}
+ 2785n {vdd*(1)} 2795n {vdd*(1-(1))}
+ 3205n {vdd*(1-(1))} 3215n {vdd*(0)}
+ 3285n {vdd*(0)} 3295n {vdd*(1-(0))}
+ 3705n {vdd*(1-(0))} 3715n {vdd*(1)}
+ 3785n {vdd*(1)} 3795n {vdd*(1-(1))}
+ 4205n {vdd*(1-(1))} 4215n {vdd*(0)}
+ 4285n {vdd*(0)} 4295n {vdd*(1-(0))}
+ 4705n {vdd*(1-(0))} 4715n {vdd*(1)}
+ 4785n {vdd*(1)} 4795n {vdd*(1-(1))}
+ 5205n {vdd*(1-(1))} 5215n {vdd*(0)}
+ 5285n {vdd*(0)} 5295n {vdd*(1-(0))}
+ 5705n {vdd*(1-(0))} 5715n {vdd*(1)}
+ 5785n {vdd*(1)} 5795n {vdd*(1-(1))}
+ 6205n {vdd*(1-(1))} 6215n {vdd*(0)}
+ 6285n {vdd*(0)} 6295n {vdd*(1-(0))}
+ 6705n {vdd*(1-(0))} 6715n {vdd*(1)}
+ 6785n {vdd*(1)} 6795n {vdd*(1-(1))}
+ 7205n {vdd*(1-(1))} 7215n {vdd*(0)}
+ 7285n {vdd*(0)} 7295n {vdd*(1-(0))}
+ 7705n {vdd*(1-(0))} 7715n {vdd*(1)}
+ 7785n {vdd*(1)} 7795n {vdd*(1-(1))}
+ )
RA3 A3_SRC A3 20k
VA4 A4_SRC 0 pwl(0 {vdd*(1-(0))}
+ 205n {vdd*(1-(0))} 215n {vdd*(0)}
+ 285n {vdd*(0)} 295n {vdd*(1-(0))}
+ 705n {vdd*(1-(0))} 715n {vdd*(1)}
+ 785n {vdd*(1)} 795n {vdd*(1-(1))}
+ 1205n {vdd*(1-(1))} 1215n {vdd*(0)}
+ 1285n {vdd*(0)} 1295n {vdd*(1-(0))}
+ 1705n {vdd*(1-(0))} 1715n {vdd*(1)}
+ 1785n {vdd*(1)} 1795n {vdd*(1-(1))}
+ 2205n {vdd*(1-(1))} 2215n {vdd*(0)}
+ 2285n {vdd*(0)} 2295n {vdd*(1-(0))}
+ 2705n {vdd*(1-(0))} 2715n {vdd*(1)}
+ 2785n {vdd*(1)} 2795n {vdd*(1-(1))}
+ 3205n {vdd*(1-(1))} 3215n {vdd*(0)}
+ 3285n {vdd*(0)} 3295n {vdd*(1-(0))}
+ 3705n {vdd*(1-(0))} 3715n {vdd*(1)}
+ 3785n {vdd*(1)} 3795n {vdd*(1-(1))}
+ 4205n {vdd*(1-(1))} 4215n {vdd*(0)}
+ 4285n {vdd*(0)} 4295n {vdd*(1-(0))}
+ 4705n {vdd*(1-(0))} 4715n {vdd*(1)}
+ 4785n {vdd*(1)} 4795n {vdd*(1-(1))}
+ 5205n {vdd*(1-(1))} 5215n {vdd*(0)}
+ 5285n {vdd*(0)} 5295n {vdd*(1-(0))}
+ 5705n {vdd*(1-(0))} 5715n {vdd*(1)}
+ 5785n {vdd*(1)} 5795n {vdd*(1-(1))}
+ 6205n {vdd*(1-(1))} 6215n {vdd*(0)}
+ 6285n {vdd*(0)} 6295n {vdd*(1-(0))}
+ 6705n {vdd*(1-(0))} 6715n {vdd*(1)}
+ 6785n {vdd*(1)} 6795n {vdd*(1-(1))}
+ 7205n {vdd*(1-(1))} 7215n {vdd*(0)}
+ 7285n {vdd*(0)} 7295n {vdd*(1-(0))}
+ 7705n {vdd*(1-(0))} 7715n {vdd*(1)}
+ 7785n {vdd*(1)} 7795n {vdd*(1-(1))}
+ )
RA4 A4_SRC A4 20k
VA5 A5_SRC 0 pwl(0 {vdd*(1-(0))}
+ 205n {vdd*(1-(0))} 215n {vdd*(0)}
+ 285n {vdd*(0)} 295n {vdd*(1-(0))}
+ 705n {vdd*(1-(0))} 715n {vdd*(1)}
+ 785n {vdd*(1)} 795n {vdd*(1-(1))}
+ 1205n {vdd*(1-(1))} 1215n {vdd*(0)}
+ 1285n {vdd*(0)} 1295n {vdd*(1-(0))}
+ 1705n {vdd*(1-(0))} 1715n {vdd*(1)}
+ 1785n {vdd*(1)} 1795n {vdd*(1-(1))}
+ 2205n {vdd*(1-(1))} 2215n {vdd*(0)}
+ 2285n {vdd*(0)} 2295n {vdd*(1-(0))}
+ 2705n {vdd*(1-(0))} 2715n {vdd*(1)}
+ 2785n {vdd*(1)} 2795n {vdd*(1-(1))}
+ 3205n {vdd*(1-(1))} 3215n {vdd*(0)}
+ 3285n {vdd*(0)} 3295n {vdd*(1-(0))}
+ 3705n {vdd*(1-(0))} 3715n {vdd*(1)}
+ 3785n {vdd*(1)} 3795n {vdd*(1-(1))}
+ 4205n {vdd*(1-(1))} 4215n {vdd*(0)}
+ 4285n {vdd*(0)} 4295n {vdd*(1-(0))}
+ 4705n {vdd*(1-(0))} 4715n {vdd*(1)}
+ 4785n {vdd*(1)} 4795n {vdd*(1-(1))}
+ 5205n {vdd*(1-(1))} 5215n {vdd*(0)}
+ 5285n {vdd*(0)} 5295n {vdd*(1-(0))}
+ 5705n {vdd*(1-(0))} 5715n {vdd*(1)}
+ 5785n {vdd*(1)} 5795n {vdd*(1-(1))}
+ 6205n {vdd*(1-(1))} 6215n {vdd*(0)}
+ 6285n {vdd*(0)} 6295n {vdd*(1-(0))}
+ 6705n {vdd*(1-(0))} 6715n {vdd*(1)}
+ 6785n {vdd*(1)} 6795n {vdd*(1-(1))}
+ 7205n {vdd*(1-(1))} 7215n {vdd*(0)}
+ 7285n {vdd*(0)} 7295n {vdd*(1-(0))}
+ 7705n {vdd*(1-(0))} 7715n {vdd*(1)}
+ 7785n {vdd*(1)} 7795n {vdd*(1-(1))}
+ )
RA5 A5_SRC A5 20k
VD0 D0_SRC 0 pwl(0 {vdd*(1-(0))}
+ 205n {vdd*(1-(0))} 215n {vdd*(0)}
+ 285n {vdd*(0)} 295n {vdd*(1-(0))}
+ 705n {vdd*(1-(0))} 715n {vdd*(1)}
+ 785n {vdd*(1)} 795n {vdd*(1-(1))}
+ 1205n {vdd*(1-(1))} 1215n {vdd*(1)}
+ 1285n {vdd*(1)} 1295n {vdd*(1-(1))}
+ 1705n {vdd*(1-(1))} 1715n {vdd*(0)}
+ 1785n {vdd*(0)} 1795n {vdd*(1-(0))}
+ 2205n {vdd*(1-(0))} 2215n {vdd*(0)}
+ 2285n {vdd*(0)} 2295n {vdd*(1-(0))}
+ 2705n {vdd*(1-(0))} 2715n {vdd*(1)}
+ 2785n {vdd*(1)} 2795n {vdd*(1-(1))}
+ 3205n {vdd*(1-(1))} 3215n {vdd*(1)}
+ 3285n {vdd*(1)} 3295n {vdd*(1-(1))}
+ 3705n {vdd*(1-(1))} 3715n {vdd*(0)}
+ 3785n {vdd*(0)} 3795n {vdd*(1-(0))}
+ 4205n {vdd*(1-(0))} 4215n {vdd*(0)}
+ 4285n {vdd*(0)} 4295n {vdd*(1-(0))}
+ 4705n {vdd*(1-(0))} 4715n {vdd*(0)}
+ 4785n {vdd*(0)} 4795n {vdd*(1-(0))}
+ 5205n {vdd*(1-(0))} 5215n {vdd*(0)}
+ 5285n {vdd*(0)} 5295n {vdd*(1-(0))}
+ 5705n {vdd*(1-(0))} 5715n {vdd*(0)}
+ 5785n {vdd*(0)} 5795n {vdd*(1-(0))}
+ 6205n {vdd*(1-(0))} 6215n {vdd*(0)}
+ 6285n {vdd*(0)} 6295n {vdd*(1-(0))}
+ 6705n {vdd*(1-(0))} 6715n {vdd*(0)}
+ 6785n {vdd*(0)} 6795n {vdd*(1-(0))}
+ 7205n {vdd*(1-(0))} 7215n {vdd*(0)}
+ 7285n {vdd*(0)} 7295n {vdd*(1-(0))}
+ 7705n {vdd*(1-(0))} 7715n {vdd*(0)}
+ 7785n {vdd*(0)} 7795n {vdd*(1-(0))}
+ )
RD0 D0_SRC D0 20k
VD1 D1_SRC 0 pwl(0 {vdd*(1-(0))}
+ 205n {vdd*(1-(0))} 215n {vdd*(0)}
+ 285n {vdd*(0)} 295n {vdd*(1-(0))}
+ 705n {vdd*(1-(0))} 715n {vdd*(1)}
+ 785n {vdd*(1)} 795n {vdd*(1-(1))}
+ 1205n {vdd*(1-(1))} 1215n {vdd*(1)}
+ 1285n {vdd*(1)} 1295n {vdd*(1-(1))}
+ 1705n {vdd*(1-(1))} 1715n {vdd*(0)}
+ 1785n {vdd*(0)} 1795n {vdd*(1-(0))}
+ 2205n {vdd*(1-(0))} 2215n {vdd*(0)}
+ 2285n {vdd*(0)} 2295n {vdd*(1-(0))}
+ 2705n {vdd*(1-(0))} 2715n {vdd*(1)}
+ 2785n {vdd*(1)} 2795n {vdd*(1-(1))}
+ 3205n {vdd*(1-(1))} 3215n {vdd*(1)}
+ 3285n {vdd*(1)} 3295n {vdd*(1-(1))}
+ 3705n {vdd*(1-(1))} 3715n {vdd*(0)}
+ 3785n {vdd*(0)} 3795n {vdd*(1-(0))}
+ 4205n {vdd*(1-(0))} 4215n {vdd*(0)}
+ 4285n {vdd*(0)} 4295n {vdd*(1-(0))}
+ 4705n {vdd*(1-(0))} 4715n {vdd*(0)}
+ 4785n {vdd*(0)} 4795n {vdd*(1-(0))}
+ 5205n {vdd*(1-(0))} 5215n {vdd*(0)}
+ 5285n {vdd*(0)} 5295n {vdd*(1-(0))}
+ 5705n {vdd*(1-(0))} 5715n {vdd*(0)}
+ 5785n {vdd*(0)} 5795n {vdd*(1-(0))}
+ 6205n {vdd*(1-(0))} 6215n {vdd*(0)}
+ 6285n {vdd*(0)} 6295n {vdd*(1-(0))}
+ 6705n {vdd*(1-(0))} 6715n {vdd*(0)}
+ 6785n {vdd*(0)} 6795n {vdd*(1-(0))}
+ 7205n {vdd*(1-(0))} 7215n {vdd*(0)}
+ 7285n {vdd*(0)} 7295n {vdd*(1-(0))}
+ 7705n {vdd*(1-(0))} 7715n {vdd*(0)}
+ 7785n {vdd*(0)} 7795n {vdd*(1-(0))}
+ )
RD1 D1_SRC D1 20k
VD2 D2_SRC 0 pwl(0 {vdd*(1-(0))}
+ 205n {vdd*(1-(0))} 215n {vdd*(0)}
+ 285n {vdd*(0)} 295n {vdd*(1-(0))}
+ 705n {vdd*(1-(0))} 715n {vdd*(1)}
+ 785n {vdd*(1)} 795n {vdd*(1-(1))}
+ 1205n {vdd*(1-(1))} 1215n {vdd*(1)}
+ 1285n {vdd*(1)} 1295n {vdd*(1-(1))}
+ 1705n {vdd*(1-(1))} 1715n {vdd*(0)}
+ 1785n {vdd*(0)} 1795n {vdd*(1-(0))}
+ 2205n {vdd*(1-(0))} 2215n {vdd*(0)}
+ 2285n {vdd*(0)} 2295n {vdd*(1-(0))}
+ 2705n {vdd*(1-(0))} 2715n {vdd*(1)}
+ 2785n {vdd*(1)} 2795n {vdd*(1-(1))}
+ 3205n {vdd*(1-(1))} 3215n {vdd*(1)}
+ 3285n {vdd*(1)} 3295n {vdd*(1-(1))}
+ 3705n {vdd*(1-(1))} 3715n {vdd*(0)}
+ 3785n {vdd*(0)} 3795n {vdd*(1-(0))}
+ 4205n {vdd*(1-(0))} 4215n {vdd*(0)}
+ 4285n {vdd*(0)} 4295n {vdd*(1-(0))}
+ 4705n {vdd*(1-(0))} 4715n {vdd*(0)}
+ 4785n {vdd*(0)} 4795n {vdd*(1-(0))}
+ 5205n {vdd*(1-(0))} 5215n {vdd*(0)}
+ 5285n {vdd*(0)} 5295n {vdd*(1-(0))}
+ 5705n {vdd*(1-(0))} 5715n {vdd*(0)}
+ 5785n {vdd*(0)} 5795n {vdd*(1-(0))}
+ 6205n {vdd*(1-(0))} 6215n {vdd*(0)}
+ 6285n {vdd*(0)} 6295n {vdd*(1-(0))}
+ 6705n {vdd*(1-(0))} 6715n {vdd*(0)}
+ 6785n {vdd*(0)} 6795n {vdd*(1-(0))}
+ 7205n {vdd*(1-(0))} 7215n {vdd*(0)}
+ 7285n {vdd*(0)} 7295n {vdd*(1-(0))}
+ 7705n {vdd*(1-(0))} 7715n {vdd*(0)}
+ 7785n {vdd*(0)} 7795n {vdd*(1-(0))}
+ )
RD2 D2_SRC D2 20k
VD3 D3_SRC 0 pwl(0 {vdd*(1-(0))}
+ 205n {vdd*(1-(0))} 215n {vdd*(0)}
+ 285n {vdd*(0)} 295n {vdd*(1-(0))}
+ 705n {vdd*(1-(0))} 715n {vdd*(1)}
+ 785n {vdd*(1)} 795n {vdd*(1-(1))}
+ 1205n {vdd*(1-(1))} 1215n {vdd*(1)}
+ 1285n {vdd*(1)} 1295n {vdd*(1-(1))}
+ 1705n {vdd*(1-(1))} 1715n {vdd*(0)}
+ 1785n {vdd*(0)} 1795n {vdd*(1-(0))}
+ 2205n {vdd*(1-(0))} 2215n {vdd*(0)}
+ 2285n {vdd*(0)} 2295n {vdd*(1-(0))}
+ 2705n {vdd*(1-(0))} 2715n {vdd*(1)}
+ 2785n {vdd*(1)} 2795n {vdd*(1-(1))}
+ 3205n {vdd*(1-(1))} 3215n {vdd*(1)}
+ 3285n {vdd*(1)} 3295n {vdd*(1-(1))}
+ 3705n {vdd*(1-(1))} 3715n {vdd*(0)}
+ 3785n {vdd*(0)} 3795n {vdd*(1-(0))}
+ 4205n {vdd*(1-(0))} 4215n {vdd*(0)}
+ 4285n {vdd*(0)} 4295n {vdd*(1-(0))}
+ 4705n {vdd*(1-(0))} 4715n {vdd*(0)}
+ 4785n {vdd*(0)} 4795n {vdd*(1-(0))}
+ 5205n {vdd*(1-(0))} 5215n {vdd*(0)}
+ 5285n {vdd*(0)} 5295n {vdd*(1-(0))}
+ 5705n {vdd*(1-(0))} 5715n {vdd*(0)}
+ 5785n {vdd*(0)} 5795n {vdd*(1-(0))}
+ 6205n {vdd*(1-(0))} 6215n {vdd*(0)}
+ 6285n {vdd*(0)} 6295n {vdd*(1-(0))}
+ 6705n {vdd*(1-(0))} 6715n {vdd*(0)}
+ 6785n {vdd*(0)} 6795n {vdd*(1-(0))}
+ 7205n {vdd*(1-(0))} 7215n {vdd*(0)}
+ 7285n {vdd*(0)} 7295n {vdd*(1-(0))}
+ 7705n {vdd*(1-(0))} 7715n {vdd*(0)}
+ 7785n {vdd*(0)} 7795n {vdd*(1-(0))}
+ )
RD3 D3_SRC D3 20k

VRD0 RD0_SRC 0 pwl(0 0 4900n 0 4910n {vdd} 5030n {vdd} 5040n 0)
RRD0 RD0_SRC RD0 20k
VRD1 RD1_SRC 0 pwl(0 0 5400n 0 5410n {vdd} 5530n {vdd} 5540n 0)
RRD1 RD1_SRC RD1 20k
VRD2 RD2_SRC 0 pwl(0 0 6900n 0 6910n {vdd} 7030n {vdd} 7040n 0)
RRD2 RD2_SRC RD2 20k
VRD3 RD3_SRC 0 pwl(0 0 7400n 0 7410n {vdd} 7530n {vdd} 7540n 0)
RRD3 RD3_SRC RD3 20k
VRD4 RD4_SRC 0 pwl(0 0 4900n 0 4910n {vdd} 5030n {vdd} 5040n 0)
RRD4 RD4_SRC RD4 20k
VRD5 RD5_SRC 0 pwl(0 0 5400n 0 5410n {vdd} 5530n {vdd} 5540n 0)
RRD5 RD5_SRC RD5 20k
VRD6 RD6_SRC 0 pwl(0 0 6900n 0 6910n {vdd} 7030n {vdd} 7040n 0)
RRD6 RD6_SRC RD6 20k
VRD7 RD7_SRC 0 pwl(0 0 7400n 0 7410n {vdd} 7530n {vdd} 7540n 0)
RRD7 RD7_SRC RD7 20k
VRD8 RD8_SRC 0 pwl(0 0 4900n 0 4910n {vdd} 5030n {vdd} 5040n 0)
RRD8 RD8_SRC RD8 20k
VRD9 RD9_SRC 0 pwl(0 0 5400n 0 5410n {vdd} 5530n {vdd} 5540n 0)
RRD9 RD9_SRC RD9 20k
VRD10 RD10_SRC 0 pwl(0 0 6900n 0 6910n {vdd} 7030n {vdd} 7040n 0)
RRD10 RD10_SRC RD10 20k
VRD11 RD11_SRC 0 pwl(0 0 7400n 0 7410n {vdd} 7530n {vdd} 7540n 0)
RRD11 RD11_SRC RD11 20k
VRD12 RD12_SRC 0 pwl(0 0 4900n 0 4910n {vdd} 5030n {vdd} 5040n 0)
RRD12 RD12_SRC RD12 20k
VRD13 RD13_SRC 0 pwl(0 0 5400n 0 5410n {vdd} 5530n {vdd} 5540n 0)
RRD13 RD13_SRC RD13 20k
VRD14 RD14_SRC 0 pwl(0 0 6900n 0 6910n {vdd} 7030n {vdd} 7040n 0)
RRD14 RD14_SRC RD14 20k
VRD15 RD15_SRC 0 pwl(0 0 7400n 0 7410n {vdd} 7530n {vdd} 7540n 0)
RRD15 RD15_SRC RD15 20k

.ic v(xm.xio.xql0.x)={vdd}
.ic v(xm.xio.xql1.x)={vdd}
.ic v(xm.xio.xql2.x)={vdd}
.ic v(xm.xio.xql3.x)={vdd}

.control
set num_threads=1
save v(clk)
save v(xm.ren) v(q0) v(q1) v(q2) v(q3) v(xm.xio.xql0.x) v(xm.xio.xql1.x) v(xm.xio.xql2.x)
save v(xm.xio.xql3.x) v(xm.xio.mrg0) v(xm.xio.mrg1) v(xm.xio.mrg2) v(xm.xio.mrg3)
tran 1n 8250n 0 20n
write output_path.raw
.endc
.end
