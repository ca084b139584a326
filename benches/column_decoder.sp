* column_decoder: write row 3 and read it back through select 1, then read row 7 storing all ones
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* INPUTS THROUGH 20 KOHM
vca0 ca0_s 0 pwl(0 {vdd})
rca0 ca0_s ca0 20k
vca1 ca1_s 0 pwl(0 0)
rca1 ca1_s ca1 20k
vdl0 dl0_s 0 pwl(0 {vdd})
rdl0 dl0_s dl0 20k
vdl1 dl1_s 0 pwl(0 {vdd})
rdl1 dl1_s dl1 20k
vdl2 dl2_s 0 pwl(0 {vdd})
rdl2 dl2_s dl2 20k
vdl3 dl3_s 0 pwl(0 0)
rdl3 dl3_s dl3 20k
vwen wen_s 0 pwl(0 0 60n 0 70n {vdd} 270n {vdd} 280n 0)
rwen wen_s wen 20k
vwrel wrel_n_s 0 pwl(0 0 60n 0 70n {vdd} 330n {vdd} 340n 0)
rwrel wrel_n_s wrel_n 20k
vren ren_s 0 pwl(0 0 560n 0 570n {vdd} 770n {vdd} 780n 0 1060n 0 1070n {vdd} 1270n {vdd} 1280n 0)
rren ren_s ren 20k
vpch pch_n_s 0 pwl(0 0 20n 0 30n {vdd} 330n {vdd} 340n 0 520n 0 530n {vdd} 830n {vdd} 840n 0 1020n 0 1030n {vdd} 1330n {vdd} 1340n 0)
rpch pch_n_s pch_n 20k

* ROW LINES, STANDING IN FOR THE ROW DECODER
vwl3 wl3_s 0 pwl(0 0 75n 0 85n {vdd} 285n {vdd} 295n 0)
rwl3 wl3_s wl3 20k
vrwl3 rwl3_s 0 pwl(0 0 575n 0 585n {vdd} 785n {vdd} 795n 0)
rrwl3 rwl3_s rwl3 20k
vrwl7 rwl7_s 0 pwl(0 0 1075n 0 1085n {vdd} 1285n {vdd} 1295n 0)
rrwl7 rwl7_s rwl7 20k

xdut ca0 ca1 dl0 dl1 dl2 dl3 wen ren wrel_n hs0 hs1 hs2 hs3 rgnd0 rgnd1 rgnd2 rgnd3
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vdd vdda 0 smidgeram_column_decoder

* WIRE, 2 FF PER CELL PITCH
chs1 hs1 0 128f
crgnd1 rgnd1 0 128f
cbl1 bl1 0 32f
cblb1 blb1 0 32f
crbl1 rbl1 0 32f
cbl5 bl5 0 32f
cblb5 blb5 0 32f
crbl5 rbl5 0 32f
cbl9 bl9 0 32f
cblb9 blb9 0 32f
crbl9 rbl9 0 32f
cbl13 bl13 0 32f
cblb13 blb13 0 32f
crbl13 rbl13 0 32f

* OTHER SELECTS, WIRE AND LUMPED DEVICE LOAD
chs0 hs0 0 350f
crgnd0 rgnd0 0 160f
chs2 hs2 0 350f
crgnd2 rgnd2 0 160f
chs3 hs3 0 350f
crgnd3 rgnd3 0 160f
cbl0 bl0 0 45f
cblb0 blb0 0 45f
cbl2 bl2 0 45f
cblb2 blb2 0 45f
cbl3 bl3 0 45f
cblb3 blb3 0 45f
cbl4 bl4 0 45f
cblb4 blb4 0 45f
cbl6 bl6 0 45f
cblb6 blb6 0 45f
cbl7 bl7 0 45f
cblb7 blb7 0 45f
cbl8 bl8 0 45f
cblb8 blb8 0 45f
cbl10 bl10 0 45f
cblb10 blb10 0 45f
cbl11 bl11 0 45f
cblb11 blb11 0 45f
cbl12 bl12 0 45f
cblb12 blb12 0 45f
cbl14 bl14 0 45f
cblb14 blb14 0 45f
cbl15 bl15 0 45f
cblb15 blb15 0 45f

* FOUR COLUMNS OF SELECT 1
xc0_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc1_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc2_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc3_1 bl1 blb1 wl3 hs1 rwl3 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc4_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc5_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc6_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc7_1 bl1 blb1 0 hs1 rwl7 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc8_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc9_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc10_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc11_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc12_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc13_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc14_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xc15_1 bl1 blb1 0 hs1 0 rbl1 rgnd1 vdda 0 smidgeram_bitcell
xr1 rbl1 pch_n rd1 vdda 0 smidgeram_read_column
crd1 rd1 0 5f
xc0_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc1_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc2_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc3_5 bl5 blb5 wl3 hs1 rwl3 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc4_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc5_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc6_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc7_5 bl5 blb5 0 hs1 rwl7 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc8_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc9_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc10_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc11_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc12_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc13_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc14_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xc15_5 bl5 blb5 0 hs1 0 rbl5 rgnd1 vdda 0 smidgeram_bitcell
xr5 rbl5 pch_n rd5 vdda 0 smidgeram_read_column
crd5 rd5 0 5f
xc0_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc1_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc2_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc3_9 bl9 blb9 wl3 hs1 rwl3 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc4_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc5_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc6_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc7_9 bl9 blb9 0 hs1 rwl7 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc8_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc9_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc10_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc11_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc12_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc13_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc14_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xc15_9 bl9 blb9 0 hs1 0 rbl9 rgnd1 vdda 0 smidgeram_bitcell
xr9 rbl9 pch_n rd9 vdda 0 smidgeram_read_column
crd9 rd9 0 5f
xc0_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc1_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc2_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc3_13 bl13 blb13 wl3 hs1 rwl3 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc4_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc5_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc6_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc7_13 bl13 blb13 0 hs1 rwl7 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc8_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc9_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc10_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc11_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc12_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc13_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc14_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xc15_13 bl13 blb13 0 hs1 0 rbl13 rgnd1 vdda 0 smidgeram_bitcell
xr13 rbl13 pch_n rd13 vdda 0 smidgeram_read_column
crd13 rd13 0 5f

.ic v(xc0_1.q)=0 v(xc0_1.qb)={vdd}
.ic v(xc1_1.q)={vdd} v(xc1_1.qb)=0
.ic v(xc2_1.q)=0 v(xc2_1.qb)={vdd}
.ic v(xc3_1.q)=0 v(xc3_1.qb)={vdd}
.ic v(xc4_1.q)=0 v(xc4_1.qb)={vdd}
.ic v(xc5_1.q)={vdd} v(xc5_1.qb)=0
.ic v(xc6_1.q)=0 v(xc6_1.qb)={vdd}
.ic v(xc7_1.q)={vdd} v(xc7_1.qb)=0
.ic v(xc8_1.q)=0 v(xc8_1.qb)={vdd}
.ic v(xc9_1.q)={vdd} v(xc9_1.qb)=0
.ic v(xc10_1.q)=0 v(xc10_1.qb)={vdd}
.ic v(xc11_1.q)={vdd} v(xc11_1.qb)=0
.ic v(xc12_1.q)=0 v(xc12_1.qb)={vdd}
.ic v(xc13_1.q)={vdd} v(xc13_1.qb)=0
.ic v(xc14_1.q)=0 v(xc14_1.qb)={vdd}
.ic v(xc15_1.q)={vdd} v(xc15_1.qb)=0
.ic v(rbl1)={vdd}
.ic v(xc0_5.q)=0 v(xc0_5.qb)={vdd}
.ic v(xc1_5.q)={vdd} v(xc1_5.qb)=0
.ic v(xc2_5.q)=0 v(xc2_5.qb)={vdd}
.ic v(xc3_5.q)=0 v(xc3_5.qb)={vdd}
.ic v(xc4_5.q)=0 v(xc4_5.qb)={vdd}
.ic v(xc5_5.q)={vdd} v(xc5_5.qb)=0
.ic v(xc6_5.q)=0 v(xc6_5.qb)={vdd}
.ic v(xc7_5.q)={vdd} v(xc7_5.qb)=0
.ic v(xc8_5.q)=0 v(xc8_5.qb)={vdd}
.ic v(xc9_5.q)={vdd} v(xc9_5.qb)=0
.ic v(xc10_5.q)=0 v(xc10_5.qb)={vdd}
.ic v(xc11_5.q)={vdd} v(xc11_5.qb)=0
.ic v(xc12_5.q)=0 v(xc12_5.qb)={vdd}
.ic v(xc13_5.q)={vdd} v(xc13_5.qb)=0
.ic v(xc14_5.q)=0 v(xc14_5.qb)={vdd}
.ic v(xc15_5.q)={vdd} v(xc15_5.qb)=0
.ic v(rbl5)={vdd}
.ic v(xc0_9.q)=0 v(xc0_9.qb)={vdd}
.ic v(xc1_9.q)={vdd} v(xc1_9.qb)=0
.ic v(xc2_9.q)=0 v(xc2_9.qb)={vdd}
.ic v(xc3_9.q)=0 v(xc3_9.qb)={vdd}
.ic v(xc4_9.q)=0 v(xc4_9.qb)={vdd}
.ic v(xc5_9.q)={vdd} v(xc5_9.qb)=0
.ic v(xc6_9.q)=0 v(xc6_9.qb)={vdd}
.ic v(xc7_9.q)={vdd} v(xc7_9.qb)=0
.ic v(xc8_9.q)=0 v(xc8_9.qb)={vdd}
.ic v(xc9_9.q)={vdd} v(xc9_9.qb)=0
.ic v(xc10_9.q)=0 v(xc10_9.qb)={vdd}
.ic v(xc11_9.q)={vdd} v(xc11_9.qb)=0
.ic v(xc12_9.q)=0 v(xc12_9.qb)={vdd}
.ic v(xc13_9.q)={vdd} v(xc13_9.qb)=0
.ic v(xc14_9.q)=0 v(xc14_9.qb)={vdd}
.ic v(xc15_9.q)={vdd} v(xc15_9.qb)=0
.ic v(rbl9)={vdd}
.ic v(xc0_13.q)=0 v(xc0_13.qb)={vdd}
.ic v(xc1_13.q)={vdd} v(xc1_13.qb)=0
.ic v(xc2_13.q)=0 v(xc2_13.qb)={vdd}
.ic v(xc3_13.q)={vdd} v(xc3_13.qb)=0
.ic v(xc4_13.q)=0 v(xc4_13.qb)={vdd}
.ic v(xc5_13.q)={vdd} v(xc5_13.qb)=0
.ic v(xc6_13.q)=0 v(xc6_13.qb)={vdd}
.ic v(xc7_13.q)={vdd} v(xc7_13.qb)=0
.ic v(xc8_13.q)=0 v(xc8_13.qb)={vdd}
.ic v(xc9_13.q)={vdd} v(xc9_13.qb)=0
.ic v(xc10_13.q)=0 v(xc10_13.qb)={vdd}
.ic v(xc11_13.q)={vdd} v(xc11_13.qb)=0
.ic v(xc12_13.q)=0 v(xc12_13.qb)={vdd}
.ic v(xc13_13.q)={vdd} v(xc13_13.qb)=0
.ic v(xc14_13.q)=0 v(xc14_13.qb)={vdd}
.ic v(xc15_13.q)={vdd} v(xc15_13.qb)=0
.ic v(rbl13)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd wen ren wrel_n wl3 rwl3 rwl7 hs1 rgnd1 bl1 blb1 blb13 bl13 rbl1 rbl13 rd1 rd5 rd9 rd13
+ xc3_1.q xc3_5.q xc3_9.q xc3_13.qb
* HALF-SELECTED CELLS OF THE WRITTEN COLUMNS
save xc0_1.q xc0_1.qb xc1_1.q xc1_1.qb xc2_1.q xc2_1.qb xc4_1.q xc4_1.qb xc5_1.q xc5_1.qb xc6_1.q xc6_1.qb
+ xc7_1.q xc7_1.qb xc8_1.q xc8_1.qb xc9_1.q xc9_1.qb xc10_1.q xc10_1.qb xc11_1.q xc11_1.qb xc12_1.q xc12_1.qb
+ xc13_1.q xc13_1.qb xc14_1.q xc14_1.qb xc15_1.q xc15_1.qb xc0_5.q xc0_5.qb xc1_5.q xc1_5.qb xc2_5.q xc2_5.qb
+ xc4_5.q xc4_5.qb xc5_5.q xc5_5.qb xc6_5.q xc6_5.qb xc7_5.q xc7_5.qb xc8_5.q xc8_5.qb xc9_5.q xc9_5.qb
+ xc10_5.q xc10_5.qb xc11_5.q xc11_5.qb xc12_5.q xc12_5.qb xc13_5.q xc13_5.qb xc14_5.q xc14_5.qb xc15_5.q xc15_5.qb
+ xc0_9.q xc0_9.qb xc1_9.q xc1_9.qb xc2_9.q xc2_9.qb xc4_9.q xc4_9.qb xc5_9.q xc5_9.qb xc6_9.q xc6_9.qb
+ xc7_9.q xc7_9.qb xc8_9.q xc8_9.qb xc9_9.q xc9_9.qb xc10_9.q xc10_9.qb xc11_9.q xc11_9.qb xc12_9.q xc12_9.qb
+ xc13_9.q xc13_9.qb xc14_9.q xc14_9.qb xc15_9.q xc15_9.qb xc0_13.q xc0_13.qb xc1_13.q xc1_13.qb xc2_13.q xc2_13.qb
+ xc4_13.q xc4_13.qb xc5_13.q xc5_13.qb xc6_13.q xc6_13.qb xc7_13.q xc7_13.qb xc8_13.q xc8_13.qb xc9_13.q xc9_13.qb
+ xc10_13.q xc10_13.qb xc11_13.q xc11_13.qb xc12_13.q xc12_13.qb xc13_13.q xc13_13.qb xc14_13.q xc14_13.qb xc15_13.q xc15_13.qb
tran 0.2n 1400n 0 2n
write column_decoder.raw
let supply = v(vdd)[0]
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9
set half = "$&half"
set low = "$&low"
set high = "$&high"
let trip = supply * 0.6
set trip = "$&trip"

* HS
meas tran hs_rise_delay trig v(wen) val=$half rise=1 targ v(hs1) val=$half rise=1
meas tran hs_fall_delay trig v(wen) val=$half fall=1 targ v(hs1) val=$half fall=1
meas tran hs_rise_time trig v(hs1) val=$low rise=1 targ v(hs1) val=$high rise=1
meas tran hs_fall_time trig v(hs1) val=$high fall=1 targ v(hs1) val=$low fall=1

* WRITE
meas tran bl_fall_delay trig v(wrel_n) val=$half rise=1 targ v(blb1) val=$half fall=1
meas tran bl_fall_time trig v(blb1) val=$high fall=1 targ v(blb1) val=$low fall=1
meas tran bl_rise_delay trig v(wrel_n) val=$half fall=1 targ v(blb1) val=$high rise=1
meas tran t_wl trig at=0 targ v(wl3) val=$half rise=1
meas tran t_hs trig at=0 targ v(hs1) val=$half rise=1
meas tran t_q1 trig at=0 targ v(xc3_1.q) val=$half rise=1
meas tran t_q5 trig at=0 targ v(xc3_5.q) val=$half rise=1
meas tran t_q9 trig at=0 targ v(xc3_9.q) val=$half rise=1
meas tran t_q13 trig at=0 targ v(xc3_13.qb) val=$half rise=1
meas tran blb_flip find v(blb1) at=t_q1
meas tran bl_low_max max v(blb1) from=150n to=260n

* RGND AND READ
meas tran rgnd_fall_delay trig v(ren) val=$half rise=1 targ v(rgnd1) val=$half fall=1
meas tran rgnd_rise_delay trig v(ren) val=$half fall=1 targ v(rgnd1) val=$high rise=1
meas tran read_delay trig v(rwl3) val=$half rise=1 targ v(rd1) val=$half rise=1
meas tran rbl_at_trip find v(rbl1) when v(rd1)=$half rise=1
meas tran rd13_peak max v(rd13) from=520n to=800n
meas tran rd_all_low min v(rd13) from=700n to=770n
meas tran rd1_level find v(rd1) at=760n
meas tran rd5_level find v(rd5) at=760n
meas tran rd9_level find v(rd9) at=760n
meas tran read7_delay trig v(rwl7) val=$half rise=1 targ v(rd1) val=$half rise=2
meas tran rbl_fall_delay trig v(rwl3) val=$half rise=1 targ v(rbl1) val=$trip fall=1
meas tran rgnd_drop find v(rgnd1) when v(rbl1)=$trip fall=2

let flip = vecmax(t_q1)
if t_q5 > flip
  let flip = t_q5
end
if t_q9 > flip
  let flip = t_q9
end
if t_q13 > flip
  let flip = t_q13
end
let start = t_wl
if t_hs > start
  let start = t_hs
end
let hs_rise_ns = hs_rise_delay * 1e9
let hs_fall_ns = hs_fall_delay * 1e9
let hs_rise_edge_ns = hs_rise_time * 1e9
let hs_fall_edge_ns = hs_fall_time * 1e9
let bl_fall_ns = bl_fall_delay * 1e9
let bl_fall_edge_ns = bl_fall_time * 1e9
let bl_rise_ns = bl_rise_delay * 1e9
let bl_at_flip_mv = blb_flip * 1000
let bl_low_mv = bl_low_max * 1000
let write_flip_ns = (flip - start) * 1e9
let rgnd_fall_ns = rgnd_fall_delay * 1e9
let rgnd_rise_ns = rgnd_rise_delay * 1e9
let rgnd_drop_mv = rgnd_drop * 1000
let read_ns = read_delay * 1e9
let rbl_fall_ns = rbl_fall_delay * 1e9
let read_row7_ns = read7_delay * 1e9
let rbl_trip_mv = rbl_at_trip * 1000
let rd_zero_peak_mv = rd13_peak * 1000
let rd_one_min_mv = 1000 * min(rd1_level, min(rd5_level, rd9_level))
echo "hs_rise_ns = $&hs_rise_ns"
echo "hs_fall_ns = $&hs_fall_ns"
echo "hs_rise_edge_ns = $&hs_rise_edge_ns"
echo "hs_fall_edge_ns = $&hs_fall_edge_ns"
echo "bl_fall_ns = $&bl_fall_ns"
echo "bl_fall_edge_ns = $&bl_fall_edge_ns"
echo "bl_rise_ns = $&bl_rise_ns"
echo "bl_at_flip_mv = $&bl_at_flip_mv"
echo "bl_low_mv = $&bl_low_mv"
echo "write_flip_ns = $&write_flip_ns"
echo "rgnd_fall_ns = $&rgnd_fall_ns"
echo "rgnd_rise_ns = $&rgnd_rise_ns"
echo "rgnd_drop_mv = $&rgnd_drop_mv"
echo "rbl_fall_ns = $&rbl_fall_ns"
echo "read_ns = $&read_ns"
echo "read_row7_ns = $&read_row7_ns"
echo "rbl_trip_mv = $&rbl_trip_mv"
echo "rd_zero_peak_mv = $&rd_zero_peak_mv"
echo "rd_one_min_mv = $&rd_one_min_mv"
.endc
.end
