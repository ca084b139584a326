* checkerboard_corners: 8 words at every column select in rows 0 and 15, inputs valid only around the rising edge, typed out by benches/gen_macro_benches.py; edit the script, not this deck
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
+ 4504.5n {vdd*0.05} 4505n {vdd*0} 4745n {vdd*0} 4745.5n {vdd*0.05} 4746n {vdd*0.1} 4746.5n {vdd*0.15} 4747n {vdd*0.2} 4747.5n {vdd*0.25}
+ 4748n {vdd*0.3} 4748.5n {vdd*0.35} 4749n {vdd*0.4} 4749.5n {vdd*0.45} 4750n {vdd*0.5} 4750.5n {vdd*0.55} 4751n {vdd*0.6} 4751.5n {vdd*0.65}
+ 4752n {vdd*0.7} 4752.5n {vdd*0.75} 4753n {vdd*0.8} 4753.5n {vdd*0.85} 4754n {vdd*0.9} 4754.5n {vdd*0.95} 4755n {vdd*1} 4995n {vdd*1}
+ 4995.5n {vdd*0.95} 4996n {vdd*0.9} 4996.5n {vdd*0.85} 4997n {vdd*0.8} 4997.5n {vdd*0.75} 4998n {vdd*0.7} 4998.5n {vdd*0.65} 4999n {vdd*0.6}
+ 4999.5n {vdd*0.55} 5000n {vdd*0.5} 5000.5n {vdd*0.45} 5001n {vdd*0.4} 5001.5n {vdd*0.35} 5002n {vdd*0.3} 5002.5n {vdd*0.25} 5003n {vdd*0.2}
+ 5003.5n {vdd*0.15} 5004n {vdd*0.1} 5004.5n {vdd*0.05} 5005n {vdd*0} 5245n {vdd*0} 5245.5n {vdd*0.05} 5246n {vdd*0.1} 5246.5n {vdd*0.15}
+ 5247n {vdd*0.2} 5247.5n {vdd*0.25} 5248n {vdd*0.3} 5248.5n {vdd*0.35} 5249n {vdd*0.4} 5249.5n {vdd*0.45} 5250n {vdd*0.5} 5250.5n {vdd*0.55}
+ 5251n {vdd*0.6} 5251.5n {vdd*0.65} 5252n {vdd*0.7} 5252.5n {vdd*0.75} 5253n {vdd*0.8} 5253.5n {vdd*0.85} 5254n {vdd*0.9} 5254.5n {vdd*0.95}
+ 5255n {vdd*1} 5495n {vdd*1} 5495.5n {vdd*0.95} 5496n {vdd*0.9} 5496.5n {vdd*0.85} 5497n {vdd*0.8} 5497.5n {vdd*0.75} 5498n {vdd*0.7}
+ 5498.5n {vdd*0.65} 5499n {vdd*0.6} 5499.5n {vdd*0.55} 5500n {vdd*0.5} 5500.5n {vdd*0.45} 5501n {vdd*0.4} 5501.5n {vdd*0.35} 5502n {vdd*0.3}
+ 5502.5n {vdd*0.25} 5503n {vdd*0.2} 5503.5n {vdd*0.15} 5504n {vdd*0.1} 5504.5n {vdd*0.05} 5505n {vdd*0} 5745n {vdd*0} 5745.5n {vdd*0.05}
+ 5746n {vdd*0.1} 5746.5n {vdd*0.15} 5747n {vdd*0.2} 5747.5n {vdd*0.25} 5748n {vdd*0.3} 5748.5n {vdd*0.35} 5749n {vdd*0.4} 5749.5n {vdd*0.45}
+ 5750n {vdd*0.5} 5750.5n {vdd*0.55} 5751n {vdd*0.6} 5751.5n {vdd*0.65} 5752n {vdd*0.7} 5752.5n {vdd*0.75} 5753n {vdd*0.8} 5753.5n {vdd*0.85}
+ 5754n {vdd*0.9} 5754.5n {vdd*0.95} 5755n {vdd*1} 5995n {vdd*1} 5995.5n {vdd*0.95} 5996n {vdd*0.9} 5996.5n {vdd*0.85} 5997n {vdd*0.8}
+ 5997.5n {vdd*0.75} 5998n {vdd*0.7} 5998.5n {vdd*0.65} 5999n {vdd*0.6} 5999.5n {vdd*0.55} 6000n {vdd*0.5} 6000.5n {vdd*0.45} 6001n {vdd*0.4}
+ 6001.5n {vdd*0.35} 6002n {vdd*0.3} 6002.5n {vdd*0.25} 6003n {vdd*0.2} 6003.5n {vdd*0.15} 6004n {vdd*0.1} 6004.5n {vdd*0.05} 6005n {vdd*0}
+ 6245n {vdd*0} 6245.5n {vdd*0.05} 6246n {vdd*0.1} 6246.5n {vdd*0.15} 6247n {vdd*0.2} 6247.5n {vdd*0.25} 6248n {vdd*0.3} 6248.5n {vdd*0.35}
+ 6249n {vdd*0.4} 6249.5n {vdd*0.45} 6250n {vdd*0.5} 6250.5n {vdd*0.55} 6251n {vdd*0.6} 6251.5n {vdd*0.65} 6252n {vdd*0.7} 6252.5n {vdd*0.75}
+ 6253n {vdd*0.8} 6253.5n {vdd*0.85} 6254n {vdd*0.9} 6254.5n {vdd*0.95} 6255n {vdd*1} 6495n {vdd*1} 6495.5n {vdd*0.95} 6496n {vdd*0.9}
+ 6496.5n {vdd*0.85} 6497n {vdd*0.8} 6497.5n {vdd*0.75} 6498n {vdd*0.7} 6498.5n {vdd*0.65} 6499n {vdd*0.6} 6499.5n {vdd*0.55} 6500n {vdd*0.5}
+ 6500.5n {vdd*0.45} 6501n {vdd*0.4} 6501.5n {vdd*0.35} 6502n {vdd*0.3} 6502.5n {vdd*0.25} 6503n {vdd*0.2} 6503.5n {vdd*0.15} 6504n {vdd*0.1}
+ 6504.5n {vdd*0.05} 6505n {vdd*0} 6745n {vdd*0} 6745.5n {vdd*0.05} 6746n {vdd*0.1} 6746.5n {vdd*0.15} 6747n {vdd*0.2} 6747.5n {vdd*0.25}
+ 6748n {vdd*0.3} 6748.5n {vdd*0.35} 6749n {vdd*0.4} 6749.5n {vdd*0.45} 6750n {vdd*0.5} 6750.5n {vdd*0.55} 6751n {vdd*0.6} 6751.5n {vdd*0.65}
+ 6752n {vdd*0.7} 6752.5n {vdd*0.75} 6753n {vdd*0.8} 6753.5n {vdd*0.85} 6754n {vdd*0.9} 6754.5n {vdd*0.95} 6755n {vdd*1} 6995n {vdd*1}
+ 6995.5n {vdd*0.95} 6996n {vdd*0.9} 6996.5n {vdd*0.85} 6997n {vdd*0.8} 6997.5n {vdd*0.75} 6998n {vdd*0.7} 6998.5n {vdd*0.65} 6999n {vdd*0.6}
+ 6999.5n {vdd*0.55} 7000n {vdd*0.5} 7000.5n {vdd*0.45} 7001n {vdd*0.4} 7001.5n {vdd*0.35} 7002n {vdd*0.3} 7002.5n {vdd*0.25} 7003n {vdd*0.2}
+ 7003.5n {vdd*0.15} 7004n {vdd*0.1} 7004.5n {vdd*0.05} 7005n {vdd*0} 7245n {vdd*0} 7245.5n {vdd*0.05} 7246n {vdd*0.1} 7246.5n {vdd*0.15}
+ 7247n {vdd*0.2} 7247.5n {vdd*0.25} 7248n {vdd*0.3} 7248.5n {vdd*0.35} 7249n {vdd*0.4} 7249.5n {vdd*0.45} 7250n {vdd*0.5} 7250.5n {vdd*0.55}
+ 7251n {vdd*0.6} 7251.5n {vdd*0.65} 7252n {vdd*0.7} 7252.5n {vdd*0.75} 7253n {vdd*0.8} 7253.5n {vdd*0.85} 7254n {vdd*0.9} 7254.5n {vdd*0.95}
+ 7255n {vdd*1} 7495n {vdd*1} 7495.5n {vdd*0.95} 7496n {vdd*0.9} 7496.5n {vdd*0.85} 7497n {vdd*0.8} 7497.5n {vdd*0.75} 7498n {vdd*0.7}
+ 7498.5n {vdd*0.65} 7499n {vdd*0.6} 7499.5n {vdd*0.55} 7500n {vdd*0.5} 7500.5n {vdd*0.45} 7501n {vdd*0.4} 7501.5n {vdd*0.35} 7502n {vdd*0.3}
+ 7502.5n {vdd*0.25} 7503n {vdd*0.2} 7503.5n {vdd*0.15} 7504n {vdd*0.1} 7504.5n {vdd*0.05} 7505n {vdd*0} 7745n {vdd*0} 7745.5n {vdd*0.05}
+ 7746n {vdd*0.1} 7746.5n {vdd*0.15} 7747n {vdd*0.2} 7747.5n {vdd*0.25} 7748n {vdd*0.3} 7748.5n {vdd*0.35} 7749n {vdd*0.4} 7749.5n {vdd*0.45}
+ 7750n {vdd*0.5} 7750.5n {vdd*0.55} 7751n {vdd*0.6} 7751.5n {vdd*0.65} 7752n {vdd*0.7} 7752.5n {vdd*0.75} 7753n {vdd*0.8} 7753.5n {vdd*0.85}
+ 7754n {vdd*0.9} 7754.5n {vdd*0.95} 7755n {vdd*1} 7995n {vdd*1} 7995.5n {vdd*0.95} 7996n {vdd*0.9} 7996.5n {vdd*0.85} 7997n {vdd*0.8}
+ 7997.5n {vdd*0.75} 7998n {vdd*0.7} 7998.5n {vdd*0.65} 7999n {vdd*0.6} 7999.5n {vdd*0.55} 8000n {vdd*0.5} 8000.5n {vdd*0.45} 8001n {vdd*0.4}
+ 8001.5n {vdd*0.35} 8002n {vdd*0.3} 8002.5n {vdd*0.25} 8003n {vdd*0.2} 8003.5n {vdd*0.15} 8004n {vdd*0.1} 8004.5n {vdd*0.05} 8005n {vdd*0}
+ 8245n {vdd*0} 8245.5n {vdd*0.05} 8246n {vdd*0.1} 8246.5n {vdd*0.15} 8247n {vdd*0.2} 8247.5n {vdd*0.25} 8248n {vdd*0.3} 8248.5n {vdd*0.35}
+ 8249n {vdd*0.4} 8249.5n {vdd*0.45} 8250n {vdd*0.5} 8250.5n {vdd*0.55} 8251n {vdd*0.6} 8251.5n {vdd*0.65} 8252n {vdd*0.7} 8252.5n {vdd*0.75}
+ 8253n {vdd*0.8} 8253.5n {vdd*0.85} 8254n {vdd*0.9} 8254.5n {vdd*0.95} 8255n {vdd*1} 8495n {vdd*1} 8495.5n {vdd*0.95} 8496n {vdd*0.9}
+ 8496.5n {vdd*0.85} 8497n {vdd*0.8} 8497.5n {vdd*0.75} 8498n {vdd*0.7} 8498.5n {vdd*0.65} 8499n {vdd*0.6} 8499.5n {vdd*0.55} 8500n {vdd*0.5}
+ 8500.5n {vdd*0.45} 8501n {vdd*0.4} 8501.5n {vdd*0.35} 8502n {vdd*0.3} 8502.5n {vdd*0.25} 8503n {vdd*0.2} 8503.5n {vdd*0.15} 8504n {vdd*0.1}
+ 8504.5n {vdd*0.05} 8505n {vdd*0}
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

.ic v(xarray.xr0c0.q)={vdd*(1)}
.ic v(xarray.xr0c1.q)={vdd*(0)}
.ic v(xarray.xr0c2.q)={vdd*(1)}
.ic v(xarray.xr0c3.q)={vdd*(0)}
.ic v(xarray.xr0c4.q)={vdd*(1)}
.ic v(xarray.xr0c5.q)={vdd*(0)}
.ic v(xarray.xr0c6.q)={vdd*(1)}
.ic v(xarray.xr0c7.q)={vdd*(0)}
.ic v(xarray.xr0c8.q)={vdd*(1)}
.ic v(xarray.xr0c9.q)={vdd*(0)}
.ic v(xarray.xr0c10.q)={vdd*(1)}
.ic v(xarray.xr0c11.q)={vdd*(0)}
.ic v(xarray.xr0c12.q)={vdd*(1)}
.ic v(xarray.xr0c13.q)={vdd*(0)}
.ic v(xarray.xr0c14.q)={vdd*(1)}
.ic v(xarray.xr0c15.q)={vdd*(0)}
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
.ic v(xarray.xr15c0.q)={vdd*(0)}
.ic v(xarray.xr15c1.q)={vdd*(1)}
.ic v(xarray.xr15c2.q)={vdd*(0)}
.ic v(xarray.xr15c3.q)={vdd*(1)}
.ic v(xarray.xr15c4.q)={vdd*(0)}
.ic v(xarray.xr15c5.q)={vdd*(1)}
.ic v(xarray.xr15c6.q)={vdd*(0)}
.ic v(xarray.xr15c7.q)={vdd*(1)}
.ic v(xarray.xr15c8.q)={vdd*(0)}
.ic v(xarray.xr15c9.q)={vdd*(1)}
.ic v(xarray.xr15c10.q)={vdd*(0)}
.ic v(xarray.xr15c11.q)={vdd*(1)}
.ic v(xarray.xr15c12.q)={vdd*(0)}
.ic v(xarray.xr15c13.q)={vdd*(1)}
.ic v(xarray.xr15c14.q)={vdd*(0)}
.ic v(xarray.xr15c15.q)={vdd*(1)}

.control
set num_threads=1
save v(q0)
save v(q1) v(q2) v(q3) v(xarray.xr0c0.q) v(xarray.xr0c0.qb) v(xarray.xr0c1.q) v(xarray.xr0c1.qb) v(xarray.xr0c2.q)
save v(xarray.xr0c2.qb) v(xarray.xr0c3.q) v(xarray.xr0c3.qb) v(xarray.xr0c4.q) v(xarray.xr0c4.qb) v(xarray.xr0c5.q) v(xarray.xr0c5.qb) v(xarray.xr0c6.q)
save v(xarray.xr0c6.qb) v(xarray.xr0c7.q) v(xarray.xr0c7.qb) v(xarray.xr0c8.q) v(xarray.xr0c8.qb) v(xarray.xr0c9.q) v(xarray.xr0c9.qb) v(xarray.xr0c10.q)
save v(xarray.xr0c10.qb) v(xarray.xr0c11.q) v(xarray.xr0c11.qb) v(xarray.xr0c12.q) v(xarray.xr0c12.qb) v(xarray.xr0c13.q) v(xarray.xr0c13.qb) v(xarray.xr0c14.q)
save v(xarray.xr0c14.qb) v(xarray.xr0c15.q) v(xarray.xr0c15.qb) v(xarray.xr1c0.q) v(xarray.xr1c0.qb) v(xarray.xr1c1.q) v(xarray.xr1c1.qb) v(xarray.xr1c2.q)
save v(xarray.xr1c2.qb) v(xarray.xr1c3.q) v(xarray.xr1c3.qb) v(xarray.xr1c4.q) v(xarray.xr1c4.qb) v(xarray.xr1c5.q) v(xarray.xr1c5.qb) v(xarray.xr1c6.q)
save v(xarray.xr1c6.qb) v(xarray.xr1c7.q) v(xarray.xr1c7.qb) v(xarray.xr1c8.q) v(xarray.xr1c8.qb) v(xarray.xr1c9.q) v(xarray.xr1c9.qb) v(xarray.xr1c10.q)
save v(xarray.xr1c10.qb) v(xarray.xr1c11.q) v(xarray.xr1c11.qb) v(xarray.xr1c12.q) v(xarray.xr1c12.qb) v(xarray.xr1c13.q) v(xarray.xr1c13.qb) v(xarray.xr1c14.q)
save v(xarray.xr1c14.qb) v(xarray.xr1c15.q) v(xarray.xr1c15.qb) v(xarray.xr2c0.q) v(xarray.xr2c0.qb) v(xarray.xr2c1.q) v(xarray.xr2c1.qb) v(xarray.xr2c2.q)
save v(xarray.xr2c2.qb) v(xarray.xr2c3.q) v(xarray.xr2c3.qb) v(xarray.xr2c4.q) v(xarray.xr2c4.qb) v(xarray.xr2c5.q) v(xarray.xr2c5.qb) v(xarray.xr2c6.q)
save v(xarray.xr2c6.qb) v(xarray.xr2c7.q) v(xarray.xr2c7.qb) v(xarray.xr2c8.q) v(xarray.xr2c8.qb) v(xarray.xr2c9.q) v(xarray.xr2c9.qb) v(xarray.xr2c10.q)
save v(xarray.xr2c10.qb) v(xarray.xr2c11.q) v(xarray.xr2c11.qb) v(xarray.xr2c12.q) v(xarray.xr2c12.qb) v(xarray.xr2c13.q) v(xarray.xr2c13.qb) v(xarray.xr2c14.q)
save v(xarray.xr2c14.qb) v(xarray.xr2c15.q) v(xarray.xr2c15.qb) v(xarray.xr3c0.q) v(xarray.xr3c0.qb) v(xarray.xr3c1.q) v(xarray.xr3c1.qb) v(xarray.xr3c2.q)
save v(xarray.xr3c2.qb) v(xarray.xr3c3.q) v(xarray.xr3c3.qb) v(xarray.xr3c4.q) v(xarray.xr3c4.qb) v(xarray.xr3c5.q) v(xarray.xr3c5.qb) v(xarray.xr3c6.q)
save v(xarray.xr3c6.qb) v(xarray.xr3c7.q) v(xarray.xr3c7.qb) v(xarray.xr3c8.q) v(xarray.xr3c8.qb) v(xarray.xr3c9.q) v(xarray.xr3c9.qb) v(xarray.xr3c10.q)
save v(xarray.xr3c10.qb) v(xarray.xr3c11.q) v(xarray.xr3c11.qb) v(xarray.xr3c12.q) v(xarray.xr3c12.qb) v(xarray.xr3c13.q) v(xarray.xr3c13.qb) v(xarray.xr3c14.q)
save v(xarray.xr3c14.qb) v(xarray.xr3c15.q) v(xarray.xr3c15.qb) v(xarray.xr4c0.q) v(xarray.xr4c0.qb) v(xarray.xr4c1.q) v(xarray.xr4c1.qb) v(xarray.xr4c2.q)
save v(xarray.xr4c2.qb) v(xarray.xr4c3.q) v(xarray.xr4c3.qb) v(xarray.xr4c4.q) v(xarray.xr4c4.qb) v(xarray.xr4c5.q) v(xarray.xr4c5.qb) v(xarray.xr4c6.q)
save v(xarray.xr4c6.qb) v(xarray.xr4c7.q) v(xarray.xr4c7.qb) v(xarray.xr4c8.q) v(xarray.xr4c8.qb) v(xarray.xr4c9.q) v(xarray.xr4c9.qb) v(xarray.xr4c10.q)
save v(xarray.xr4c10.qb) v(xarray.xr4c11.q) v(xarray.xr4c11.qb) v(xarray.xr4c12.q) v(xarray.xr4c12.qb) v(xarray.xr4c13.q) v(xarray.xr4c13.qb) v(xarray.xr4c14.q)
save v(xarray.xr4c14.qb) v(xarray.xr4c15.q) v(xarray.xr4c15.qb) v(xarray.xr5c0.q) v(xarray.xr5c0.qb) v(xarray.xr5c1.q) v(xarray.xr5c1.qb) v(xarray.xr5c2.q)
save v(xarray.xr5c2.qb) v(xarray.xr5c3.q) v(xarray.xr5c3.qb) v(xarray.xr5c4.q) v(xarray.xr5c4.qb) v(xarray.xr5c5.q) v(xarray.xr5c5.qb) v(xarray.xr5c6.q)
save v(xarray.xr5c6.qb) v(xarray.xr5c7.q) v(xarray.xr5c7.qb) v(xarray.xr5c8.q) v(xarray.xr5c8.qb) v(xarray.xr5c9.q) v(xarray.xr5c9.qb) v(xarray.xr5c10.q)
save v(xarray.xr5c10.qb) v(xarray.xr5c11.q) v(xarray.xr5c11.qb) v(xarray.xr5c12.q) v(xarray.xr5c12.qb) v(xarray.xr5c13.q) v(xarray.xr5c13.qb) v(xarray.xr5c14.q)
save v(xarray.xr5c14.qb) v(xarray.xr5c15.q) v(xarray.xr5c15.qb) v(xarray.xr6c0.q) v(xarray.xr6c0.qb) v(xarray.xr6c1.q) v(xarray.xr6c1.qb) v(xarray.xr6c2.q)
save v(xarray.xr6c2.qb) v(xarray.xr6c3.q) v(xarray.xr6c3.qb) v(xarray.xr6c4.q) v(xarray.xr6c4.qb) v(xarray.xr6c5.q) v(xarray.xr6c5.qb) v(xarray.xr6c6.q)
save v(xarray.xr6c6.qb) v(xarray.xr6c7.q) v(xarray.xr6c7.qb) v(xarray.xr6c8.q) v(xarray.xr6c8.qb) v(xarray.xr6c9.q) v(xarray.xr6c9.qb) v(xarray.xr6c10.q)
save v(xarray.xr6c10.qb) v(xarray.xr6c11.q) v(xarray.xr6c11.qb) v(xarray.xr6c12.q) v(xarray.xr6c12.qb) v(xarray.xr6c13.q) v(xarray.xr6c13.qb) v(xarray.xr6c14.q)
save v(xarray.xr6c14.qb) v(xarray.xr6c15.q) v(xarray.xr6c15.qb) v(xarray.xr7c0.q) v(xarray.xr7c0.qb) v(xarray.xr7c1.q) v(xarray.xr7c1.qb) v(xarray.xr7c2.q)
save v(xarray.xr7c2.qb) v(xarray.xr7c3.q) v(xarray.xr7c3.qb) v(xarray.xr7c4.q) v(xarray.xr7c4.qb) v(xarray.xr7c5.q) v(xarray.xr7c5.qb) v(xarray.xr7c6.q)
save v(xarray.xr7c6.qb) v(xarray.xr7c7.q) v(xarray.xr7c7.qb) v(xarray.xr7c8.q) v(xarray.xr7c8.qb) v(xarray.xr7c9.q) v(xarray.xr7c9.qb) v(xarray.xr7c10.q)
save v(xarray.xr7c10.qb) v(xarray.xr7c11.q) v(xarray.xr7c11.qb) v(xarray.xr7c12.q) v(xarray.xr7c12.qb) v(xarray.xr7c13.q) v(xarray.xr7c13.qb) v(xarray.xr7c14.q)
save v(xarray.xr7c14.qb) v(xarray.xr7c15.q) v(xarray.xr7c15.qb) v(xarray.xr8c0.q) v(xarray.xr8c0.qb) v(xarray.xr8c1.q) v(xarray.xr8c1.qb) v(xarray.xr8c2.q)
save v(xarray.xr8c2.qb) v(xarray.xr8c3.q) v(xarray.xr8c3.qb) v(xarray.xr8c4.q) v(xarray.xr8c4.qb) v(xarray.xr8c5.q) v(xarray.xr8c5.qb) v(xarray.xr8c6.q)
save v(xarray.xr8c6.qb) v(xarray.xr8c7.q) v(xarray.xr8c7.qb) v(xarray.xr8c8.q) v(xarray.xr8c8.qb) v(xarray.xr8c9.q) v(xarray.xr8c9.qb) v(xarray.xr8c10.q)
save v(xarray.xr8c10.qb) v(xarray.xr8c11.q) v(xarray.xr8c11.qb) v(xarray.xr8c12.q) v(xarray.xr8c12.qb) v(xarray.xr8c13.q) v(xarray.xr8c13.qb) v(xarray.xr8c14.q)
save v(xarray.xr8c14.qb) v(xarray.xr8c15.q) v(xarray.xr8c15.qb) v(xarray.xr9c0.q) v(xarray.xr9c0.qb) v(xarray.xr9c1.q) v(xarray.xr9c1.qb) v(xarray.xr9c2.q)
save v(xarray.xr9c2.qb) v(xarray.xr9c3.q) v(xarray.xr9c3.qb) v(xarray.xr9c4.q) v(xarray.xr9c4.qb) v(xarray.xr9c5.q) v(xarray.xr9c5.qb) v(xarray.xr9c6.q)
save v(xarray.xr9c6.qb) v(xarray.xr9c7.q) v(xarray.xr9c7.qb) v(xarray.xr9c8.q) v(xarray.xr9c8.qb) v(xarray.xr9c9.q) v(xarray.xr9c9.qb) v(xarray.xr9c10.q)
save v(xarray.xr9c10.qb) v(xarray.xr9c11.q) v(xarray.xr9c11.qb) v(xarray.xr9c12.q) v(xarray.xr9c12.qb) v(xarray.xr9c13.q) v(xarray.xr9c13.qb) v(xarray.xr9c14.q)
save v(xarray.xr9c14.qb) v(xarray.xr9c15.q) v(xarray.xr9c15.qb) v(xarray.xr10c0.q) v(xarray.xr10c0.qb) v(xarray.xr10c1.q) v(xarray.xr10c1.qb) v(xarray.xr10c2.q)
save v(xarray.xr10c2.qb) v(xarray.xr10c3.q) v(xarray.xr10c3.qb) v(xarray.xr10c4.q) v(xarray.xr10c4.qb) v(xarray.xr10c5.q) v(xarray.xr10c5.qb) v(xarray.xr10c6.q)
save v(xarray.xr10c6.qb) v(xarray.xr10c7.q) v(xarray.xr10c7.qb) v(xarray.xr10c8.q) v(xarray.xr10c8.qb) v(xarray.xr10c9.q) v(xarray.xr10c9.qb) v(xarray.xr10c10.q)
save v(xarray.xr10c10.qb) v(xarray.xr10c11.q) v(xarray.xr10c11.qb) v(xarray.xr10c12.q) v(xarray.xr10c12.qb) v(xarray.xr10c13.q) v(xarray.xr10c13.qb) v(xarray.xr10c14.q)
save v(xarray.xr10c14.qb) v(xarray.xr10c15.q) v(xarray.xr10c15.qb) v(xarray.xr11c0.q) v(xarray.xr11c0.qb) v(xarray.xr11c1.q) v(xarray.xr11c1.qb) v(xarray.xr11c2.q)
save v(xarray.xr11c2.qb) v(xarray.xr11c3.q) v(xarray.xr11c3.qb) v(xarray.xr11c4.q) v(xarray.xr11c4.qb) v(xarray.xr11c5.q) v(xarray.xr11c5.qb) v(xarray.xr11c6.q)
save v(xarray.xr11c6.qb) v(xarray.xr11c7.q) v(xarray.xr11c7.qb) v(xarray.xr11c8.q) v(xarray.xr11c8.qb) v(xarray.xr11c9.q) v(xarray.xr11c9.qb) v(xarray.xr11c10.q)
save v(xarray.xr11c10.qb) v(xarray.xr11c11.q) v(xarray.xr11c11.qb) v(xarray.xr11c12.q) v(xarray.xr11c12.qb) v(xarray.xr11c13.q) v(xarray.xr11c13.qb) v(xarray.xr11c14.q)
save v(xarray.xr11c14.qb) v(xarray.xr11c15.q) v(xarray.xr11c15.qb) v(xarray.xr12c0.q) v(xarray.xr12c0.qb) v(xarray.xr12c1.q) v(xarray.xr12c1.qb) v(xarray.xr12c2.q)
save v(xarray.xr12c2.qb) v(xarray.xr12c3.q) v(xarray.xr12c3.qb) v(xarray.xr12c4.q) v(xarray.xr12c4.qb) v(xarray.xr12c5.q) v(xarray.xr12c5.qb) v(xarray.xr12c6.q)
save v(xarray.xr12c6.qb) v(xarray.xr12c7.q) v(xarray.xr12c7.qb) v(xarray.xr12c8.q) v(xarray.xr12c8.qb) v(xarray.xr12c9.q) v(xarray.xr12c9.qb) v(xarray.xr12c10.q)
save v(xarray.xr12c10.qb) v(xarray.xr12c11.q) v(xarray.xr12c11.qb) v(xarray.xr12c12.q) v(xarray.xr12c12.qb) v(xarray.xr12c13.q) v(xarray.xr12c13.qb) v(xarray.xr12c14.q)
save v(xarray.xr12c14.qb) v(xarray.xr12c15.q) v(xarray.xr12c15.qb) v(xarray.xr13c0.q) v(xarray.xr13c0.qb) v(xarray.xr13c1.q) v(xarray.xr13c1.qb) v(xarray.xr13c2.q)
save v(xarray.xr13c2.qb) v(xarray.xr13c3.q) v(xarray.xr13c3.qb) v(xarray.xr13c4.q) v(xarray.xr13c4.qb) v(xarray.xr13c5.q) v(xarray.xr13c5.qb) v(xarray.xr13c6.q)
save v(xarray.xr13c6.qb) v(xarray.xr13c7.q) v(xarray.xr13c7.qb) v(xarray.xr13c8.q) v(xarray.xr13c8.qb) v(xarray.xr13c9.q) v(xarray.xr13c9.qb) v(xarray.xr13c10.q)
save v(xarray.xr13c10.qb) v(xarray.xr13c11.q) v(xarray.xr13c11.qb) v(xarray.xr13c12.q) v(xarray.xr13c12.qb) v(xarray.xr13c13.q) v(xarray.xr13c13.qb) v(xarray.xr13c14.q)
save v(xarray.xr13c14.qb) v(xarray.xr13c15.q) v(xarray.xr13c15.qb) v(xarray.xr14c0.q) v(xarray.xr14c0.qb) v(xarray.xr14c1.q) v(xarray.xr14c1.qb) v(xarray.xr14c2.q)
save v(xarray.xr14c2.qb) v(xarray.xr14c3.q) v(xarray.xr14c3.qb) v(xarray.xr14c4.q) v(xarray.xr14c4.qb) v(xarray.xr14c5.q) v(xarray.xr14c5.qb) v(xarray.xr14c6.q)
save v(xarray.xr14c6.qb) v(xarray.xr14c7.q) v(xarray.xr14c7.qb) v(xarray.xr14c8.q) v(xarray.xr14c8.qb) v(xarray.xr14c9.q) v(xarray.xr14c9.qb) v(xarray.xr14c10.q)
save v(xarray.xr14c10.qb) v(xarray.xr14c11.q) v(xarray.xr14c11.qb) v(xarray.xr14c12.q) v(xarray.xr14c12.qb) v(xarray.xr14c13.q) v(xarray.xr14c13.qb) v(xarray.xr14c14.q)
save v(xarray.xr14c14.qb) v(xarray.xr14c15.q) v(xarray.xr14c15.qb) v(xarray.xr15c0.q) v(xarray.xr15c0.qb) v(xarray.xr15c1.q) v(xarray.xr15c1.qb) v(xarray.xr15c2.q)
save v(xarray.xr15c2.qb) v(xarray.xr15c3.q) v(xarray.xr15c3.qb) v(xarray.xr15c4.q) v(xarray.xr15c4.qb) v(xarray.xr15c5.q) v(xarray.xr15c5.qb) v(xarray.xr15c6.q)
save v(xarray.xr15c6.qb) v(xarray.xr15c7.q) v(xarray.xr15c7.qb) v(xarray.xr15c8.q) v(xarray.xr15c8.qb) v(xarray.xr15c9.q) v(xarray.xr15c9.qb) v(xarray.xr15c10.q)
save v(xarray.xr15c10.qb) v(xarray.xr15c11.q) v(xarray.xr15c11.qb) v(xarray.xr15c12.q) v(xarray.xr15c12.qb) v(xarray.xr15c13.q) v(xarray.xr15c13.qb) v(xarray.xr15c14.q)
save v(xarray.xr15c14.qb) v(xarray.xr15c15.q) v(xarray.xr15c15.qb) v(clk) v(xm.wrel_n) v(pch_n) v(xm.latch_open) v(wl0)
save v(wl15) v(rwl0) v(rwl15) v(hs0) v(hs1) v(hs2) v(hs3) v(rgnd0)
save v(rgnd1) v(rgnd2) v(rgnd3)
tran 1n 8250n 0 20n
write checkerboard_corners.raw
.endc
.end
