* supply_current: alternating write and read at 2 MHz, typed out by benches/gen_macro_benches.py; edit the script, not this deck
.include spice/smidgeram.spice
.include spice/smidgeram_io.spice

.options reltol=1e-4 chgtol=1e-16 trtol=14

VDD VDD_PIN 0 {vdd}
VDDA VDDA 0 {vdd}
VCLK CLK_SRC 0 pwl(0 0
+ 245n {vdd*0} 246n {vdd*0.1} 247n {vdd*0.2} 248n {vdd*0.3} 249n {vdd*0.4} 250n {vdd*0.5} 251n {vdd*0.6} 252n {vdd*0.7}
+ 253n {vdd*0.8} 254n {vdd*0.9} 255n {vdd*1} 495n {vdd*1} 496n {vdd*0.9} 497n {vdd*0.8} 498n {vdd*0.7} 499n {vdd*0.6}
+ 500n {vdd*0.5} 501n {vdd*0.4} 502n {vdd*0.3} 503n {vdd*0.2} 504n {vdd*0.1} 505n {vdd*0} 745n {vdd*0} 746n {vdd*0.1}
+ 747n {vdd*0.2} 748n {vdd*0.3} 749n {vdd*0.4} 750n {vdd*0.5} 751n {vdd*0.6} 752n {vdd*0.7} 753n {vdd*0.8} 754n {vdd*0.9}
+ 755n {vdd*1} 995n {vdd*1} 996n {vdd*0.9} 997n {vdd*0.8} 998n {vdd*0.7} 999n {vdd*0.6} 1000n {vdd*0.5} 1001n {vdd*0.4}
+ 1002n {vdd*0.3} 1003n {vdd*0.2} 1004n {vdd*0.1} 1005n {vdd*0} 1245n {vdd*0} 1246n {vdd*0.1} 1247n {vdd*0.2} 1248n {vdd*0.3}
+ 1249n {vdd*0.4} 1250n {vdd*0.5} 1251n {vdd*0.6} 1252n {vdd*0.7} 1253n {vdd*0.8} 1254n {vdd*0.9} 1255n {vdd*1} 1495n {vdd*1}
+ 1496n {vdd*0.9} 1497n {vdd*0.8} 1498n {vdd*0.7} 1499n {vdd*0.6} 1500n {vdd*0.5} 1501n {vdd*0.4} 1502n {vdd*0.3} 1503n {vdd*0.2}
+ 1504n {vdd*0.1} 1505n {vdd*0} 1745n {vdd*0} 1746n {vdd*0.1} 1747n {vdd*0.2} 1748n {vdd*0.3} 1749n {vdd*0.4} 1750n {vdd*0.5}
+ 1751n {vdd*0.6} 1752n {vdd*0.7} 1753n {vdd*0.8} 1754n {vdd*0.9} 1755n {vdd*1} 1995n {vdd*1} 1996n {vdd*0.9} 1997n {vdd*0.8}
+ 1998n {vdd*0.7} 1999n {vdd*0.6} 2000n {vdd*0.5} 2001n {vdd*0.4} 2002n {vdd*0.3} 2003n {vdd*0.2} 2004n {vdd*0.1} 2005n {vdd*0}
+ 2245n {vdd*0} 2246n {vdd*0.1} 2247n {vdd*0.2} 2248n {vdd*0.3} 2249n {vdd*0.4} 2250n {vdd*0.5} 2251n {vdd*0.6} 2252n {vdd*0.7}
+ 2253n {vdd*0.8} 2254n {vdd*0.9} 2255n {vdd*1} 2495n {vdd*1} 2496n {vdd*0.9} 2497n {vdd*0.8} 2498n {vdd*0.7} 2499n {vdd*0.6}
+ 2500n {vdd*0.5} 2501n {vdd*0.4} 2502n {vdd*0.3} 2503n {vdd*0.2} 2504n {vdd*0.1} 2505n {vdd*0} 2745n {vdd*0} 2746n {vdd*0.1}
+ 2747n {vdd*0.2} 2748n {vdd*0.3} 2749n {vdd*0.4} 2750n {vdd*0.5} 2751n {vdd*0.6} 2752n {vdd*0.7} 2753n {vdd*0.8} 2754n {vdd*0.9}
+ 2755n {vdd*1} 2995n {vdd*1} 2996n {vdd*0.9} 2997n {vdd*0.8} 2998n {vdd*0.7} 2999n {vdd*0.6} 3000n {vdd*0.5} 3001n {vdd*0.4}
+ 3002n {vdd*0.3} 3003n {vdd*0.2} 3004n {vdd*0.1} 3005n {vdd*0} 3245n {vdd*0} 3246n {vdd*0.1} 3247n {vdd*0.2} 3248n {vdd*0.3}
+ 3249n {vdd*0.4} 3250n {vdd*0.5} 3251n {vdd*0.6} 3252n {vdd*0.7} 3253n {vdd*0.8} 3254n {vdd*0.9} 3255n {vdd*1} 3495n {vdd*1}
+ 3496n {vdd*0.9} 3497n {vdd*0.8} 3498n {vdd*0.7} 3499n {vdd*0.6} 3500n {vdd*0.5} 3501n {vdd*0.4} 3502n {vdd*0.3} 3503n {vdd*0.2}
+ 3504n {vdd*0.1} 3505n {vdd*0} 3745n {vdd*0} 3746n {vdd*0.1} 3747n {vdd*0.2} 3748n {vdd*0.3} 3749n {vdd*0.4} 3750n {vdd*0.5}
+ 3751n {vdd*0.6} 3752n {vdd*0.7} 3753n {vdd*0.8} 3754n {vdd*0.9} 3755n {vdd*1} 3995n {vdd*1} 3996n {vdd*0.9} 3997n {vdd*0.8}
+ 3998n {vdd*0.7} 3999n {vdd*0.6} 4000n {vdd*0.5} 4001n {vdd*0.4} 4002n {vdd*0.3} 4003n {vdd*0.2} 4004n {vdd*0.1} 4005n {vdd*0}
+ 4245n {vdd*0} 4246n {vdd*0.1} 4247n {vdd*0.2} 4248n {vdd*0.3} 4249n {vdd*0.4} 4250n {vdd*0.5} 4251n {vdd*0.6} 4252n {vdd*0.7}
+ 4253n {vdd*0.8} 4254n {vdd*0.9} 4255n {vdd*1} 4495n {vdd*1} 4496n {vdd*0.9} 4497n {vdd*0.8} 4498n {vdd*0.7} 4499n {vdd*0.6}
+ 4500n {vdd*0.5} 4501n {vdd*0.4} 4502n {vdd*0.3} 4503n {vdd*0.2} 4504n {vdd*0.1} 4505n {vdd*0}
+ )
RCLK CLK_SRC CLK 20k
XM VDD_PIN VDDA 0 CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ HS0 HS1 HS2 HS3 RGND0 RGND1 RGND2 RGND3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 PCH_N
+ smidgeram_periphery
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ HS0 HS1 HS2 HS3 HS0 HS1 HS2 HS3 HS0 HS1 HS2 HS3 HS0 HS1 HS2 HS3 RGND0 RGND1 RGND2 RGND3 RGND0 RGND1 RGND2 RGND3 RGND0 RGND1 RGND2 RGND3 RGND0 RGND1 RGND2 RGND3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_N VDDA 0
+ smidgeram_array
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f
VCE CE_SRC 0 pwl(0 {vdd*(0)}
+ 500n {vdd*(0)} 510n {vdd*(1)}
+ )
RCE CE_SRC CE 20k
VWE WE_SRC 0 pwl(0 {vdd*(0)}
+ 500n {vdd*(0)} 510n {vdd*(1)}
+ 1000n {vdd*(1)} 1010n {vdd*(0)}
+ 1500n {vdd*(0)} 1510n {vdd*(1)}
+ 2000n {vdd*(1)} 2010n {vdd*(0)}
+ 2500n {vdd*(0)} 2510n {vdd*(1)}
+ 3000n {vdd*(1)} 3010n {vdd*(0)}
+ 3500n {vdd*(0)} 3510n {vdd*(1)}
+ 4000n {vdd*(1)} 4010n {vdd*(0)}
+ )
RWE WE_SRC WE 20k
VA0 A0_SRC 0 pwl(0 {vdd*(0)}
+ 500n {vdd*(0)} 510n {vdd*(1)}
+ 1500n {vdd*(1)} 1510n {vdd*(0)}
+ 2500n {vdd*(0)} 2510n {vdd*(1)}
+ 3500n {vdd*(1)} 3510n {vdd*(0)}
+ )
RA0 A0_SRC A0 20k
VA1 A1_SRC 0 pwl(0 {vdd*(0)}
+ 1500n {vdd*(0)} 1510n {vdd*(1)}
+ 3500n {vdd*(1)} 3510n {vdd*(0)}
+ )
RA1 A1_SRC A1 20k
VA2 A2_SRC 0 pwl(0 {vdd*(0)}
+ 1500n {vdd*(0)} 1510n {vdd*(1)}
+ 3500n {vdd*(1)} 3510n {vdd*(0)}
+ )
RA2 A2_SRC A2 20k
VA3 A3_SRC 0 pwl(0 {vdd*(0)}
+ 500n {vdd*(0)} 510n {vdd*(1)}
+ 1500n {vdd*(1)} 1510n {vdd*(0)}
+ )
RA3 A3_SRC A3 20k
VA4 A4_SRC 0 pwl(0 {vdd*(0)}
+ 1500n {vdd*(0)} 1510n {vdd*(1)}
+ 2500n {vdd*(1)} 2510n {vdd*(0)}
+ 3500n {vdd*(0)} 3510n {vdd*(1)}
+ )
RA4 A4_SRC A4 20k
VA5 A5_SRC 0 pwl(0 {vdd*(0)}
+ 2500n {vdd*(0)} 2510n {vdd*(1)}
+ )
RA5 A5_SRC A5 20k
VD0 D0_SRC 0 pwl(0 {vdd*(0)}
+ 2500n {vdd*(0)} 2510n {vdd*(1)}
+ )
RD0 D0_SRC D0 20k
VD1 D1_SRC 0 pwl(0 {vdd*(0)}
+ 2500n {vdd*(0)} 2510n {vdd*(1)}
+ )
RD1 D1_SRC D1 20k
VD2 D2_SRC 0 pwl(0 {vdd*(0)}
+ 2500n {vdd*(0)} 2510n {vdd*(1)}
+ )
RD2 D2_SRC D2 20k
VD3 D3_SRC 0 pwl(0 {vdd*(0)}
+ 2500n {vdd*(0)} 2510n {vdd*(1)}
+ )
RD3 D3_SRC D3 20k

.ic v(xarray.xr0c0.q)={vdd*(0)}
.ic v(xarray.xr0c1.q)={vdd*(1)}
.ic v(xarray.xr0c2.q)={vdd*(0)}
.ic v(xarray.xr0c3.q)={vdd*(1)}
.ic v(xarray.xr0c4.q)={vdd*(0)}
.ic v(xarray.xr0c5.q)={vdd*(1)}
.ic v(xarray.xr0c6.q)={vdd*(0)}
.ic v(xarray.xr0c7.q)={vdd*(1)}
.ic v(xarray.xr0c8.q)={vdd*(0)}
.ic v(xarray.xr0c9.q)={vdd*(1)}
.ic v(xarray.xr0c10.q)={vdd*(0)}
.ic v(xarray.xr0c11.q)={vdd*(1)}
.ic v(xarray.xr0c12.q)={vdd*(0)}
.ic v(xarray.xr0c13.q)={vdd*(1)}
.ic v(xarray.xr0c14.q)={vdd*(0)}
.ic v(xarray.xr0c15.q)={vdd*(1)}
.ic v(xarray.xr1c0.q)={vdd*(1)}
.ic v(xarray.xr1c1.q)={vdd*(0)}
.ic v(xarray.xr1c2.q)={vdd*(1)}
.ic v(xarray.xr1c3.q)={vdd*(0)}
.ic v(xarray.xr1c4.q)={vdd*(1)}
.ic v(xarray.xr1c5.q)={vdd*(0)}
.ic v(xarray.xr1c6.q)={vdd*(1)}
.ic v(xarray.xr1c7.q)={vdd*(0)}
.ic v(xarray.xr1c8.q)={vdd*(1)}
.ic v(xarray.xr1c9.q)={vdd*(0)}
.ic v(xarray.xr1c10.q)={vdd*(1)}
.ic v(xarray.xr1c11.q)={vdd*(0)}
.ic v(xarray.xr1c12.q)={vdd*(1)}
.ic v(xarray.xr1c13.q)={vdd*(0)}
.ic v(xarray.xr1c14.q)={vdd*(1)}
.ic v(xarray.xr1c15.q)={vdd*(0)}
.ic v(xarray.xr2c0.q)={vdd*(0)}
.ic v(xarray.xr2c1.q)={vdd*(1)}
.ic v(xarray.xr2c2.q)={vdd*(0)}
.ic v(xarray.xr2c3.q)={vdd*(1)}
.ic v(xarray.xr2c4.q)={vdd*(0)}
.ic v(xarray.xr2c5.q)={vdd*(1)}
.ic v(xarray.xr2c6.q)={vdd*(0)}
.ic v(xarray.xr2c7.q)={vdd*(1)}
.ic v(xarray.xr2c8.q)={vdd*(0)}
.ic v(xarray.xr2c9.q)={vdd*(1)}
.ic v(xarray.xr2c10.q)={vdd*(0)}
.ic v(xarray.xr2c11.q)={vdd*(1)}
.ic v(xarray.xr2c12.q)={vdd*(0)}
.ic v(xarray.xr2c13.q)={vdd*(1)}
.ic v(xarray.xr2c14.q)={vdd*(0)}
.ic v(xarray.xr2c15.q)={vdd*(1)}
.ic v(xarray.xr3c0.q)={vdd*(1)}
.ic v(xarray.xr3c1.q)={vdd*(0)}
.ic v(xarray.xr3c2.q)={vdd*(1)}
.ic v(xarray.xr3c3.q)={vdd*(0)}
.ic v(xarray.xr3c4.q)={vdd*(1)}
.ic v(xarray.xr3c5.q)={vdd*(0)}
.ic v(xarray.xr3c6.q)={vdd*(1)}
.ic v(xarray.xr3c7.q)={vdd*(0)}
.ic v(xarray.xr3c8.q)={vdd*(1)}
.ic v(xarray.xr3c9.q)={vdd*(0)}
.ic v(xarray.xr3c10.q)={vdd*(1)}
.ic v(xarray.xr3c11.q)={vdd*(0)}
.ic v(xarray.xr3c12.q)={vdd*(1)}
.ic v(xarray.xr3c13.q)={vdd*(0)}
.ic v(xarray.xr3c14.q)={vdd*(1)}
.ic v(xarray.xr3c15.q)={vdd*(0)}
.ic v(xarray.xr4c0.q)={vdd*(0)}
.ic v(xarray.xr4c1.q)={vdd*(1)}
.ic v(xarray.xr4c2.q)={vdd*(0)}
.ic v(xarray.xr4c3.q)={vdd*(1)}
.ic v(xarray.xr4c4.q)={vdd*(0)}
.ic v(xarray.xr4c5.q)={vdd*(1)}
.ic v(xarray.xr4c6.q)={vdd*(0)}
.ic v(xarray.xr4c7.q)={vdd*(1)}
.ic v(xarray.xr4c8.q)={vdd*(0)}
.ic v(xarray.xr4c9.q)={vdd*(1)}
.ic v(xarray.xr4c10.q)={vdd*(0)}
.ic v(xarray.xr4c11.q)={vdd*(1)}
.ic v(xarray.xr4c12.q)={vdd*(0)}
.ic v(xarray.xr4c13.q)={vdd*(1)}
.ic v(xarray.xr4c14.q)={vdd*(0)}
.ic v(xarray.xr4c15.q)={vdd*(1)}
.ic v(xarray.xr5c0.q)={vdd*(1)}
.ic v(xarray.xr5c1.q)={vdd*(0)}
.ic v(xarray.xr5c2.q)={vdd*(1)}
.ic v(xarray.xr5c3.q)={vdd*(0)}
.ic v(xarray.xr5c4.q)={vdd*(1)}
.ic v(xarray.xr5c5.q)={vdd*(0)}
.ic v(xarray.xr5c6.q)={vdd*(1)}
.ic v(xarray.xr5c7.q)={vdd*(0)}
.ic v(xarray.xr5c8.q)={vdd*(1)}
.ic v(xarray.xr5c9.q)={vdd*(0)}
.ic v(xarray.xr5c10.q)={vdd*(1)}
.ic v(xarray.xr5c11.q)={vdd*(0)}
.ic v(xarray.xr5c12.q)={vdd*(1)}
.ic v(xarray.xr5c13.q)={vdd*(0)}
.ic v(xarray.xr5c14.q)={vdd*(1)}
.ic v(xarray.xr5c15.q)={vdd*(0)}
.ic v(xarray.xr6c0.q)={vdd*(0)}
.ic v(xarray.xr6c1.q)={vdd*(1)}
.ic v(xarray.xr6c2.q)={vdd*(0)}
.ic v(xarray.xr6c3.q)={vdd*(1)}
.ic v(xarray.xr6c4.q)={vdd*(0)}
.ic v(xarray.xr6c5.q)={vdd*(1)}
.ic v(xarray.xr6c6.q)={vdd*(0)}
.ic v(xarray.xr6c7.q)={vdd*(1)}
.ic v(xarray.xr6c8.q)={vdd*(0)}
.ic v(xarray.xr6c9.q)={vdd*(1)}
.ic v(xarray.xr6c10.q)={vdd*(0)}
.ic v(xarray.xr6c11.q)={vdd*(1)}
.ic v(xarray.xr6c12.q)={vdd*(0)}
.ic v(xarray.xr6c13.q)={vdd*(1)}
.ic v(xarray.xr6c14.q)={vdd*(0)}
.ic v(xarray.xr6c15.q)={vdd*(1)}
.ic v(xarray.xr7c0.q)={vdd*(1)}
.ic v(xarray.xr7c1.q)={vdd*(0)}
.ic v(xarray.xr7c2.q)={vdd*(1)}
.ic v(xarray.xr7c3.q)={vdd*(0)}
.ic v(xarray.xr7c4.q)={vdd*(1)}
.ic v(xarray.xr7c5.q)={vdd*(0)}
.ic v(xarray.xr7c6.q)={vdd*(1)}
.ic v(xarray.xr7c7.q)={vdd*(0)}
.ic v(xarray.xr7c8.q)={vdd*(1)}
.ic v(xarray.xr7c9.q)={vdd*(0)}
.ic v(xarray.xr7c10.q)={vdd*(1)}
.ic v(xarray.xr7c11.q)={vdd*(0)}
.ic v(xarray.xr7c12.q)={vdd*(1)}
.ic v(xarray.xr7c13.q)={vdd*(0)}
.ic v(xarray.xr7c14.q)={vdd*(1)}
.ic v(xarray.xr7c15.q)={vdd*(0)}
.ic v(xarray.xr8c0.q)={vdd*(0)}
.ic v(xarray.xr8c1.q)={vdd*(1)}
.ic v(xarray.xr8c2.q)={vdd*(0)}
.ic v(xarray.xr8c3.q)={vdd*(1)}
.ic v(xarray.xr8c4.q)={vdd*(0)}
.ic v(xarray.xr8c5.q)={vdd*(1)}
.ic v(xarray.xr8c6.q)={vdd*(0)}
.ic v(xarray.xr8c7.q)={vdd*(1)}
.ic v(xarray.xr8c8.q)={vdd*(0)}
.ic v(xarray.xr8c9.q)={vdd*(1)}
.ic v(xarray.xr8c10.q)={vdd*(0)}
.ic v(xarray.xr8c11.q)={vdd*(1)}
.ic v(xarray.xr8c12.q)={vdd*(0)}
.ic v(xarray.xr8c13.q)={vdd*(1)}
.ic v(xarray.xr8c14.q)={vdd*(0)}
.ic v(xarray.xr8c15.q)={vdd*(1)}
.ic v(xarray.xr9c0.q)={vdd*(1)}
.ic v(xarray.xr9c1.q)={vdd*(0)}
.ic v(xarray.xr9c2.q)={vdd*(1)}
.ic v(xarray.xr9c3.q)={vdd*(0)}
.ic v(xarray.xr9c4.q)={vdd*(1)}
.ic v(xarray.xr9c5.q)={vdd*(0)}
.ic v(xarray.xr9c6.q)={vdd*(1)}
.ic v(xarray.xr9c7.q)={vdd*(0)}
.ic v(xarray.xr9c8.q)={vdd*(1)}
.ic v(xarray.xr9c9.q)={vdd*(0)}
.ic v(xarray.xr9c10.q)={vdd*(1)}
.ic v(xarray.xr9c11.q)={vdd*(0)}
.ic v(xarray.xr9c12.q)={vdd*(1)}
.ic v(xarray.xr9c13.q)={vdd*(0)}
.ic v(xarray.xr9c14.q)={vdd*(1)}
.ic v(xarray.xr9c15.q)={vdd*(0)}
.ic v(xarray.xr10c0.q)={vdd*(0)}
.ic v(xarray.xr10c1.q)={vdd*(1)}
.ic v(xarray.xr10c2.q)={vdd*(0)}
.ic v(xarray.xr10c3.q)={vdd*(1)}
.ic v(xarray.xr10c4.q)={vdd*(0)}
.ic v(xarray.xr10c5.q)={vdd*(1)}
.ic v(xarray.xr10c6.q)={vdd*(0)}
.ic v(xarray.xr10c7.q)={vdd*(1)}
.ic v(xarray.xr10c8.q)={vdd*(0)}
.ic v(xarray.xr10c9.q)={vdd*(1)}
.ic v(xarray.xr10c10.q)={vdd*(0)}
.ic v(xarray.xr10c11.q)={vdd*(1)}
.ic v(xarray.xr10c12.q)={vdd*(0)}
.ic v(xarray.xr10c13.q)={vdd*(1)}
.ic v(xarray.xr10c14.q)={vdd*(0)}
.ic v(xarray.xr10c15.q)={vdd*(1)}
.ic v(xarray.xr11c0.q)={vdd*(1)}
.ic v(xarray.xr11c1.q)={vdd*(0)}
.ic v(xarray.xr11c2.q)={vdd*(1)}
.ic v(xarray.xr11c3.q)={vdd*(0)}
.ic v(xarray.xr11c4.q)={vdd*(1)}
.ic v(xarray.xr11c5.q)={vdd*(0)}
.ic v(xarray.xr11c6.q)={vdd*(1)}
.ic v(xarray.xr11c7.q)={vdd*(0)}
.ic v(xarray.xr11c8.q)={vdd*(1)}
.ic v(xarray.xr11c9.q)={vdd*(0)}
.ic v(xarray.xr11c10.q)={vdd*(1)}
.ic v(xarray.xr11c11.q)={vdd*(0)}
.ic v(xarray.xr11c12.q)={vdd*(1)}
.ic v(xarray.xr11c13.q)={vdd*(0)}
.ic v(xarray.xr11c14.q)={vdd*(1)}
.ic v(xarray.xr11c15.q)={vdd*(0)}
.ic v(xarray.xr12c0.q)={vdd*(0)}
.ic v(xarray.xr12c1.q)={vdd*(1)}
.ic v(xarray.xr12c2.q)={vdd*(0)}
.ic v(xarray.xr12c3.q)={vdd*(1)}
.ic v(xarray.xr12c4.q)={vdd*(0)}
.ic v(xarray.xr12c5.q)={vdd*(1)}
.ic v(xarray.xr12c6.q)={vdd*(0)}
.ic v(xarray.xr12c7.q)={vdd*(1)}
.ic v(xarray.xr12c8.q)={vdd*(0)}
.ic v(xarray.xr12c9.q)={vdd*(1)}
.ic v(xarray.xr12c10.q)={vdd*(0)}
.ic v(xarray.xr12c11.q)={vdd*(1)}
.ic v(xarray.xr12c12.q)={vdd*(0)}
.ic v(xarray.xr12c13.q)={vdd*(1)}
.ic v(xarray.xr12c14.q)={vdd*(0)}
.ic v(xarray.xr12c15.q)={vdd*(1)}
.ic v(xarray.xr13c0.q)={vdd*(1)}
.ic v(xarray.xr13c1.q)={vdd*(0)}
.ic v(xarray.xr13c2.q)={vdd*(1)}
.ic v(xarray.xr13c3.q)={vdd*(0)}
.ic v(xarray.xr13c4.q)={vdd*(1)}
.ic v(xarray.xr13c5.q)={vdd*(0)}
.ic v(xarray.xr13c6.q)={vdd*(1)}
.ic v(xarray.xr13c7.q)={vdd*(0)}
.ic v(xarray.xr13c8.q)={vdd*(1)}
.ic v(xarray.xr13c9.q)={vdd*(0)}
.ic v(xarray.xr13c10.q)={vdd*(1)}
.ic v(xarray.xr13c11.q)={vdd*(0)}
.ic v(xarray.xr13c12.q)={vdd*(1)}
.ic v(xarray.xr13c13.q)={vdd*(0)}
.ic v(xarray.xr13c14.q)={vdd*(1)}
.ic v(xarray.xr13c15.q)={vdd*(0)}
.ic v(xarray.xr14c0.q)={vdd*(0)}
.ic v(xarray.xr14c1.q)={vdd*(1)}
.ic v(xarray.xr14c2.q)={vdd*(0)}
.ic v(xarray.xr14c3.q)={vdd*(1)}
.ic v(xarray.xr14c4.q)={vdd*(0)}
.ic v(xarray.xr14c5.q)={vdd*(1)}
.ic v(xarray.xr14c6.q)={vdd*(0)}
.ic v(xarray.xr14c7.q)={vdd*(1)}
.ic v(xarray.xr14c8.q)={vdd*(0)}
.ic v(xarray.xr14c9.q)={vdd*(1)}
.ic v(xarray.xr14c10.q)={vdd*(0)}
.ic v(xarray.xr14c11.q)={vdd*(1)}
.ic v(xarray.xr14c12.q)={vdd*(0)}
.ic v(xarray.xr14c13.q)={vdd*(1)}
.ic v(xarray.xr14c14.q)={vdd*(0)}
.ic v(xarray.xr14c15.q)={vdd*(1)}
.ic v(xarray.xr15c0.q)={vdd*(1)}
.ic v(xarray.xr15c1.q)={vdd*(0)}
.ic v(xarray.xr15c2.q)={vdd*(1)}
.ic v(xarray.xr15c3.q)={vdd*(0)}
.ic v(xarray.xr15c4.q)={vdd*(1)}
.ic v(xarray.xr15c5.q)={vdd*(0)}
.ic v(xarray.xr15c6.q)={vdd*(1)}
.ic v(xarray.xr15c7.q)={vdd*(0)}
.ic v(xarray.xr15c8.q)={vdd*(1)}
.ic v(xarray.xr15c9.q)={vdd*(0)}
.ic v(xarray.xr15c10.q)={vdd*(1)}
.ic v(xarray.xr15c11.q)={vdd*(0)}
.ic v(xarray.xr15c12.q)={vdd*(1)}
.ic v(xarray.xr15c13.q)={vdd*(0)}
.ic v(xarray.xr15c14.q)={vdd*(1)}
.ic v(xarray.xr15c15.q)={vdd*(0)}

.control
set num_threads=1
save i(VDD)
save i(VDDA) v(q0) v(xarray.xr0c0.q) v(xarray.xr0c1.q) v(xarray.xr0c2.q) v(xarray.xr0c3.q) v(xarray.xr0c4.q) v(xarray.xr0c5.q)
save v(xarray.xr0c6.q) v(xarray.xr0c7.q) v(xarray.xr0c8.q) v(xarray.xr0c9.q) v(xarray.xr0c10.q) v(xarray.xr0c11.q) v(xarray.xr0c12.q) v(xarray.xr0c13.q)
save v(xarray.xr0c14.q) v(xarray.xr0c15.q) v(xarray.xr1c0.q) v(xarray.xr1c1.q) v(xarray.xr1c2.q) v(xarray.xr1c3.q) v(xarray.xr1c4.q) v(xarray.xr1c5.q)
save v(xarray.xr1c6.q) v(xarray.xr1c7.q) v(xarray.xr1c8.q) v(xarray.xr1c9.q) v(xarray.xr1c10.q) v(xarray.xr1c11.q) v(xarray.xr1c12.q) v(xarray.xr1c13.q)
save v(xarray.xr1c14.q) v(xarray.xr1c15.q) v(xarray.xr2c0.q) v(xarray.xr2c1.q) v(xarray.xr2c2.q) v(xarray.xr2c3.q) v(xarray.xr2c4.q) v(xarray.xr2c5.q)
save v(xarray.xr2c6.q) v(xarray.xr2c7.q) v(xarray.xr2c8.q) v(xarray.xr2c9.q) v(xarray.xr2c10.q) v(xarray.xr2c11.q) v(xarray.xr2c12.q) v(xarray.xr2c13.q)
save v(xarray.xr2c14.q) v(xarray.xr2c15.q) v(xarray.xr3c0.q) v(xarray.xr3c1.q) v(xarray.xr3c2.q) v(xarray.xr3c3.q) v(xarray.xr3c4.q) v(xarray.xr3c5.q)
save v(xarray.xr3c6.q) v(xarray.xr3c7.q) v(xarray.xr3c8.q) v(xarray.xr3c9.q) v(xarray.xr3c10.q) v(xarray.xr3c11.q) v(xarray.xr3c12.q) v(xarray.xr3c13.q)
save v(xarray.xr3c14.q) v(xarray.xr3c15.q) v(xarray.xr4c0.q) v(xarray.xr4c1.q) v(xarray.xr4c2.q) v(xarray.xr4c3.q) v(xarray.xr4c4.q) v(xarray.xr4c5.q)
save v(xarray.xr4c6.q) v(xarray.xr4c7.q) v(xarray.xr4c8.q) v(xarray.xr4c9.q) v(xarray.xr4c10.q) v(xarray.xr4c11.q) v(xarray.xr4c12.q) v(xarray.xr4c13.q)
save v(xarray.xr4c14.q) v(xarray.xr4c15.q) v(xarray.xr5c0.q) v(xarray.xr5c1.q) v(xarray.xr5c2.q) v(xarray.xr5c3.q) v(xarray.xr5c4.q) v(xarray.xr5c5.q)
save v(xarray.xr5c6.q) v(xarray.xr5c7.q) v(xarray.xr5c8.q) v(xarray.xr5c9.q) v(xarray.xr5c10.q) v(xarray.xr5c11.q) v(xarray.xr5c12.q) v(xarray.xr5c13.q)
save v(xarray.xr5c14.q) v(xarray.xr5c15.q) v(xarray.xr6c0.q) v(xarray.xr6c1.q) v(xarray.xr6c2.q) v(xarray.xr6c3.q) v(xarray.xr6c4.q) v(xarray.xr6c5.q)
save v(xarray.xr6c6.q) v(xarray.xr6c7.q) v(xarray.xr6c8.q) v(xarray.xr6c9.q) v(xarray.xr6c10.q) v(xarray.xr6c11.q) v(xarray.xr6c12.q) v(xarray.xr6c13.q)
save v(xarray.xr6c14.q) v(xarray.xr6c15.q) v(xarray.xr7c0.q) v(xarray.xr7c1.q) v(xarray.xr7c2.q) v(xarray.xr7c3.q) v(xarray.xr7c4.q) v(xarray.xr7c5.q)
save v(xarray.xr7c6.q) v(xarray.xr7c7.q) v(xarray.xr7c8.q) v(xarray.xr7c9.q) v(xarray.xr7c10.q) v(xarray.xr7c11.q) v(xarray.xr7c12.q) v(xarray.xr7c13.q)
save v(xarray.xr7c14.q) v(xarray.xr7c15.q) v(xarray.xr8c0.q) v(xarray.xr8c1.q) v(xarray.xr8c2.q) v(xarray.xr8c3.q) v(xarray.xr8c4.q) v(xarray.xr8c5.q)
save v(xarray.xr8c6.q) v(xarray.xr8c7.q) v(xarray.xr8c8.q) v(xarray.xr8c9.q) v(xarray.xr8c10.q) v(xarray.xr8c11.q) v(xarray.xr8c12.q) v(xarray.xr8c13.q)
save v(xarray.xr8c14.q) v(xarray.xr8c15.q) v(xarray.xr9c0.q) v(xarray.xr9c1.q) v(xarray.xr9c2.q) v(xarray.xr9c3.q) v(xarray.xr9c4.q) v(xarray.xr9c5.q)
save v(xarray.xr9c6.q) v(xarray.xr9c7.q) v(xarray.xr9c8.q) v(xarray.xr9c9.q) v(xarray.xr9c10.q) v(xarray.xr9c11.q) v(xarray.xr9c12.q) v(xarray.xr9c13.q)
save v(xarray.xr9c14.q) v(xarray.xr9c15.q) v(xarray.xr10c0.q) v(xarray.xr10c1.q) v(xarray.xr10c2.q) v(xarray.xr10c3.q) v(xarray.xr10c4.q) v(xarray.xr10c5.q)
save v(xarray.xr10c6.q) v(xarray.xr10c7.q) v(xarray.xr10c8.q) v(xarray.xr10c9.q) v(xarray.xr10c10.q) v(xarray.xr10c11.q) v(xarray.xr10c12.q) v(xarray.xr10c13.q)
save v(xarray.xr10c14.q) v(xarray.xr10c15.q) v(xarray.xr11c0.q) v(xarray.xr11c1.q) v(xarray.xr11c2.q) v(xarray.xr11c3.q) v(xarray.xr11c4.q) v(xarray.xr11c5.q)
save v(xarray.xr11c6.q) v(xarray.xr11c7.q) v(xarray.xr11c8.q) v(xarray.xr11c9.q) v(xarray.xr11c10.q) v(xarray.xr11c11.q) v(xarray.xr11c12.q) v(xarray.xr11c13.q)
save v(xarray.xr11c14.q) v(xarray.xr11c15.q) v(xarray.xr12c0.q) v(xarray.xr12c1.q) v(xarray.xr12c2.q) v(xarray.xr12c3.q) v(xarray.xr12c4.q) v(xarray.xr12c5.q)
save v(xarray.xr12c6.q) v(xarray.xr12c7.q) v(xarray.xr12c8.q) v(xarray.xr12c9.q) v(xarray.xr12c10.q) v(xarray.xr12c11.q) v(xarray.xr12c12.q) v(xarray.xr12c13.q)
save v(xarray.xr12c14.q) v(xarray.xr12c15.q) v(xarray.xr13c0.q) v(xarray.xr13c1.q) v(xarray.xr13c2.q) v(xarray.xr13c3.q) v(xarray.xr13c4.q) v(xarray.xr13c5.q)
save v(xarray.xr13c6.q) v(xarray.xr13c7.q) v(xarray.xr13c8.q) v(xarray.xr13c9.q) v(xarray.xr13c10.q) v(xarray.xr13c11.q) v(xarray.xr13c12.q) v(xarray.xr13c13.q)
save v(xarray.xr13c14.q) v(xarray.xr13c15.q) v(xarray.xr14c0.q) v(xarray.xr14c1.q) v(xarray.xr14c2.q) v(xarray.xr14c3.q) v(xarray.xr14c4.q) v(xarray.xr14c5.q)
save v(xarray.xr14c6.q) v(xarray.xr14c7.q) v(xarray.xr14c8.q) v(xarray.xr14c9.q) v(xarray.xr14c10.q) v(xarray.xr14c11.q) v(xarray.xr14c12.q) v(xarray.xr14c13.q)
save v(xarray.xr14c14.q) v(xarray.xr14c15.q) v(xarray.xr15c0.q) v(xarray.xr15c1.q) v(xarray.xr15c2.q) v(xarray.xr15c3.q) v(xarray.xr15c4.q) v(xarray.xr15c5.q)
save v(xarray.xr15c6.q) v(xarray.xr15c7.q) v(xarray.xr15c8.q) v(xarray.xr15c9.q) v(xarray.xr15c10.q) v(xarray.xr15c11.q) v(xarray.xr15c12.q) v(xarray.xr15c13.q)
save v(xarray.xr15c14.q) v(xarray.xr15c15.q)
tran 1n 4500n 0 20n
write supply_current.raw
meas tran i_vdd avg i(VDD) from=500n to=4500n
meas tran i_vdda avg i(VDDA) from=500n to=4500n
let i_avg_ua = -(i_vdd + i_vdda)*1e6
let i_vdda_ua = -i_vdda*1e6
echo "i_avg_ua = $&i_avg_ua"
echo "i_vdda_ua = $&i_vdda_ua"
.endc
.end
