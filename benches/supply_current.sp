* supply_current: alternating write and read at 2 MHz, typed out by benches/gen_macro_benches.py; edit the script, not this deck
.include spice/smidgeram.spice
.include spice/smidgeram_io.spice

.options reltol=1e-4 chgtol=1e-16 trtol=14

VDD VDD_PIN 0 {vdd}
VDDA VDDA 0 {vdd}
VCLK CLK_SRC 0 pwl(0 0
+ 245n {vdd*0} 245.5n {vdd*0.05} 246n {vdd*0.1} 246.5n {vdd*0.15} 247n {vdd*0.2} 247.5n {vdd*0.25} 248n {vdd*0.3} 248.5n {vdd*0.35}
+ 249n {vdd*0.4} 249.5n {vdd*0.45} 250n {vdd*0.5} 250.5n {vdd*0.55} 251n {vdd*0.6} 251.5n {vdd*0.65} 252n {vdd*0.7} 252.5n {vdd*0.75}
+ 253n {vdd*0.8} 253.5n {vdd*0.85} 254n {vdd*0.9} 254.5n {vdd*0.95} 255n {vdd*1} 495n {vdd*1} 495.5n {vdd*0.95} 496n {vdd*0.9}
+ 496.5n {vdd*0.85} 497n {vdd*0.8} 497.5n {vdd*0.75} 498n {vdd*0.7} 498.5n {vdd*0.65} 499n {vdd*0.6} 499.5n {vdd*0.55} 500n {vdd*0.5}
+ 500.5n {vdd*0.45} 501n {vdd*0.4} 501.5n {vdd*0.35} 502n {vdd*0.3} 502.5n {vdd*0.25} 503n {vdd*0.2} 503.5n {vdd*0.15} 504n {vdd*0.1}
+ 504.5n {vdd*0.05} 505n {vdd*0} 745n {vdd*0} 745.5n {vdd*0.05} 746n {vdd*0.1} 746.5n {vdd*0.15} 747n {vdd*0.2} 747.5n {vdd*0.25}
+ 748n {vdd*0.3} 748.5n {vdd*0.35} 749n {vdd*0.4} 749.5n {vdd*0.45} 750n {vdd*0.5} 750.5n {vdd*0.55} 751n {vdd*0.6} 751.5n {vdd*0.65}
+ 752n {vdd*0.7} 752.5n {vdd*0.75} 753n {vdd*0.8} 753.5n {vdd*0.85} 754n {vdd*0.9} 754.5n {vdd*0.95} 755n {vdd*1} 995n {vdd*1}
+ 995.5n {vdd*0.95} 996n {vdd*0.9} 996.5n {vdd*0.85} 997n {vdd*0.8} 997.5n {vdd*0.75} 998n {vdd*0.7} 998.5n {vdd*0.65} 999n {vdd*0.6}
+ 999.5n {vdd*0.55} 1000n {vdd*0.5} 1000.5n {vdd*0.45} 1001n {vdd*0.4} 1001.5n {vdd*0.35} 1002n {vdd*0.3} 1002.5n {vdd*0.25} 1003n {vdd*0.2}
+ 1003.5n {vdd*0.15} 1004n {vdd*0.1} 1004.5n {vdd*0.05} 1005n {vdd*0} 1245n {vdd*0} 1245.5n {vdd*0.05} 1246n {vdd*0.1} 1246.5n {vdd*0.15}
+ 1247n {vdd*0.2} 1247.5n {vdd*0.25} 1248n {vdd*0.3} 1248.5n {vdd*0.35} 1249n {vdd*0.4} 1249.5n {vdd*0.45} 1250n {vdd*0.5} 1250.5n {vdd*0.55}
+ 1251n {vdd*0.6} 1251.5n {vdd*0.65} 1252n {vdd*0.7} 1252.5n {vdd*0.75} 1253n {vdd*0.8} 1253.5n {vdd*0.85} 1254n {vdd*0.9} 1254.5n {vdd*0.95}
+ 1255n {vdd*1} 1495n {vdd*1} 1495.5n {vdd*0.95} 1496n {vdd*0.9} 1496.5n {vdd*0.85} 1497n {vdd*0.8} 1497.5n {vdd*0.75} 1498n {vdd*0.7}
+ 1498.5n {vdd*0.65} 1499n {vdd*0.6} 1499.5n {vdd*0.55} 1500n {vdd*0.5} 1500.5n {vdd*0.45} 1501n {vdd*0.4} 1501.5n {vdd*0.35} 1502n {vdd*0.3}
+ 1502.5n {vdd*0.25} 1503n {vdd*0.2} 1503.5n {vdd*0.15} 1504n {vdd*0.1} 1504.5n {vdd*0.05} 1505n {vdd*0} 1745n {vdd*0} 1745.5n {vdd*0.05}
+ 1746n {vdd*0.1} 1746.5n {vdd*0.15} 1747n {vdd*0.2} 1747.5n {vdd*0.25} 1748n {vdd*0.3} 1748.5n {vdd*0.35} 1749n {vdd*0.4} 1749.5n {vdd*0.45}
+ 1750n {vdd*0.5} 1750.5n {vdd*0.55} 1751n {vdd*0.6} 1751.5n {vdd*0.65} 1752n {vdd*0.7} 1752.5n {vdd*0.75} 1753n {vdd*0.8} 1753.5n {vdd*0.85}
+ 1754n {vdd*0.9} 1754.5n {vdd*0.95} 1755n {vdd*1} 1995n {vdd*1} 1995.5n {vdd*0.95} 1996n {vdd*0.9} 1996.5n {vdd*0.85} 1997n {vdd*0.8}
+ 1997.5n {vdd*0.75} 1998n {vdd*0.7} 1998.5n {vdd*0.65} 1999n {vdd*0.6} 1999.5n {vdd*0.55} 2000n {vdd*0.5} 2000.5n {vdd*0.45} 2001n {vdd*0.4}
+ 2001.5n {vdd*0.35} 2002n {vdd*0.3} 2002.5n {vdd*0.25} 2003n {vdd*0.2} 2003.5n {vdd*0.15} 2004n {vdd*0.1} 2004.5n {vdd*0.05} 2005n {vdd*0}
+ 2245n {vdd*0} 2245.5n {vdd*0.05} 2246n {vdd*0.1} 2246.5n {vdd*0.15} 2247n {vdd*0.2} 2247.5n {vdd*0.25} 2248n {vdd*0.3} 2248.5n {vdd*0.35}
+ 2249n {vdd*0.4} 2249.5n {vdd*0.45} 2250n {vdd*0.5} 2250.5n {vdd*0.55} 2251n {vdd*0.6} 2251.5n {vdd*0.65} 2252n {vdd*0.7} 2252.5n {vdd*0.75}
+ 2253n {vdd*0.8} 2253.5n {vdd*0.85} 2254n {vdd*0.9} 2254.5n {vdd*0.95} 2255n {vdd*1} 2495n {vdd*1} 2495.5n {vdd*0.95} 2496n {vdd*0.9}
+ 2496.5n {vdd*0.85} 2497n {vdd*0.8} 2497.5n {vdd*0.75} 2498n {vdd*0.7} 2498.5n {vdd*0.65} 2499n {vdd*0.6} 2499.5n {vdd*0.55} 2500n {vdd*0.5}
+ 2500.5n {vdd*0.45} 2501n {vdd*0.4} 2501.5n {vdd*0.35} 2502n {vdd*0.3} 2502.5n {vdd*0.25} 2503n {vdd*0.2} 2503.5n {vdd*0.15} 2504n {vdd*0.1}
+ 2504.5n {vdd*0.05} 2505n {vdd*0} 2745n {vdd*0} 2745.5n {vdd*0.05} 2746n {vdd*0.1} 2746.5n {vdd*0.15} 2747n {vdd*0.2} 2747.5n {vdd*0.25}
+ 2748n {vdd*0.3} 2748.5n {vdd*0.35} 2749n {vdd*0.4} 2749.5n {vdd*0.45} 2750n {vdd*0.5} 2750.5n {vdd*0.55} 2751n {vdd*0.6} 2751.5n {vdd*0.65}
+ 2752n {vdd*0.7} 2752.5n {vdd*0.75} 2753n {vdd*0.8} 2753.5n {vdd*0.85} 2754n {vdd*0.9} 2754.5n {vdd*0.95} 2755n {vdd*1} 2995n {vdd*1}
+ 2995.5n {vdd*0.95} 2996n {vdd*0.9} 2996.5n {vdd*0.85} 2997n {vdd*0.8} 2997.5n {vdd*0.75} 2998n {vdd*0.7} 2998.5n {vdd*0.65} 2999n {vdd*0.6}
+ 2999.5n {vdd*0.55} 3000n {vdd*0.5} 3000.5n {vdd*0.45} 3001n {vdd*0.4} 3001.5n {vdd*0.35} 3002n {vdd*0.3} 3002.5n {vdd*0.25} 3003n {vdd*0.2}
+ 3003.5n {vdd*0.15} 3004n {vdd*0.1} 3004.5n {vdd*0.05} 3005n {vdd*0} 3245n {vdd*0} 3245.5n {vdd*0.05} 3246n {vdd*0.1} 3246.5n {vdd*0.15}
+ 3247n {vdd*0.2} 3247.5n {vdd*0.25} 3248n {vdd*0.3} 3248.5n {vdd*0.35} 3249n {vdd*0.4} 3249.5n {vdd*0.45} 3250n {vdd*0.5} 3250.5n {vdd*0.55}
+ 3251n {vdd*0.6} 3251.5n {vdd*0.65} 3252n {vdd*0.7} 3252.5n {vdd*0.75} 3253n {vdd*0.8} 3253.5n {vdd*0.85} 3254n {vdd*0.9} 3254.5n {vdd*0.95}
+ 3255n {vdd*1} 3495n {vdd*1} 3495.5n {vdd*0.95} 3496n {vdd*0.9} 3496.5n {vdd*0.85} 3497n {vdd*0.8} 3497.5n {vdd*0.75} 3498n {vdd*0.7}
+ 3498.5n {vdd*0.65} 3499n {vdd*0.6} 3499.5n {vdd*0.55} 3500n {vdd*0.5} 3500.5n {vdd*0.45} 3501n {vdd*0.4} 3501.5n {vdd*0.35} 3502n {vdd*0.3}
+ 3502.5n {vdd*0.25} 3503n {vdd*0.2} 3503.5n {vdd*0.15} 3504n {vdd*0.1} 3504.5n {vdd*0.05} 3505n {vdd*0} 3745n {vdd*0} 3745.5n {vdd*0.05}
+ 3746n {vdd*0.1} 3746.5n {vdd*0.15} 3747n {vdd*0.2} 3747.5n {vdd*0.25} 3748n {vdd*0.3} 3748.5n {vdd*0.35} 3749n {vdd*0.4} 3749.5n {vdd*0.45}
+ 3750n {vdd*0.5} 3750.5n {vdd*0.55} 3751n {vdd*0.6} 3751.5n {vdd*0.65} 3752n {vdd*0.7} 3752.5n {vdd*0.75} 3753n {vdd*0.8} 3753.5n {vdd*0.85}
+ 3754n {vdd*0.9} 3754.5n {vdd*0.95} 3755n {vdd*1} 3995n {vdd*1} 3995.5n {vdd*0.95} 3996n {vdd*0.9} 3996.5n {vdd*0.85} 3997n {vdd*0.8}
+ 3997.5n {vdd*0.75} 3998n {vdd*0.7} 3998.5n {vdd*0.65} 3999n {vdd*0.6} 3999.5n {vdd*0.55} 4000n {vdd*0.5} 4000.5n {vdd*0.45} 4001n {vdd*0.4}
+ 4001.5n {vdd*0.35} 4002n {vdd*0.3} 4002.5n {vdd*0.25} 4003n {vdd*0.2} 4003.5n {vdd*0.15} 4004n {vdd*0.1} 4004.5n {vdd*0.05} 4005n {vdd*0}
+ 4245n {vdd*0} 4245.5n {vdd*0.05} 4246n {vdd*0.1} 4246.5n {vdd*0.15} 4247n {vdd*0.2} 4247.5n {vdd*0.25} 4248n {vdd*0.3} 4248.5n {vdd*0.35}
+ 4249n {vdd*0.4} 4249.5n {vdd*0.45} 4250n {vdd*0.5} 4250.5n {vdd*0.55} 4251n {vdd*0.6} 4251.5n {vdd*0.65} 4252n {vdd*0.7} 4252.5n {vdd*0.75}
+ 4253n {vdd*0.8} 4253.5n {vdd*0.85} 4254n {vdd*0.9} 4254.5n {vdd*0.95} 4255n {vdd*1} 4495n {vdd*1} 4495.5n {vdd*0.95} 4496n {vdd*0.9}
+ 4496.5n {vdd*0.85} 4497n {vdd*0.8} 4497.5n {vdd*0.75} 4498n {vdd*0.7} 4498.5n {vdd*0.65} 4499n {vdd*0.6} 4499.5n {vdd*0.55} 4500n {vdd*0.5}
+ 4500.5n {vdd*0.45} 4501n {vdd*0.4} 4501.5n {vdd*0.35} 4502n {vdd*0.3} 4502.5n {vdd*0.25} 4503n {vdd*0.2} 4503.5n {vdd*0.15} 4504n {vdd*0.1}
+ 4504.5n {vdd*0.05} 4505n {vdd*0}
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
