* io_check: input latches capture and hold, output latches follow RD while REN is high and hold after
.include spice/smidgeram_io.spice
vdd vdd 0 {vdd}

* PINS THROUGH 20 KOHM
* Pattern 1 is set while the latches are open, pattern 2 arrives after they close and passes when they reopen.
vce ce_s 0 pwl(0 {1*vdd} 150n {1*vdd} 160n {0*vdd})
rce ce_s ce 20k
vwe we_s 0 pwl(0 {0*vdd} 150n {0*vdd} 160n {1*vdd})
rwe we_s we 20k
va0 a0_s 0 pwl(0 {1*vdd} 150n {1*vdd} 160n {0*vdd})
ra0 a0_s a0 20k
va1 a1_s 0 pwl(0 {0*vdd} 150n {0*vdd} 160n {1*vdd})
ra1 a1_s a1 20k
va2 a2_s 0 pwl(0 {1*vdd} 150n {1*vdd} 160n {0*vdd})
ra2 a2_s a2 20k
va3 a3_s 0 pwl(0 {0*vdd} 150n {0*vdd} 160n {1*vdd})
ra3 a3_s a3 20k
va4 a4_s 0 pwl(0 {1*vdd} 150n {1*vdd} 160n {0*vdd})
ra4 a4_s a4 20k
va5 a5_s 0 pwl(0 {0*vdd} 150n {0*vdd} 160n {1*vdd})
ra5 a5_s a5 20k
vd0 d0_s 0 pwl(0 {1*vdd} 150n {1*vdd} 160n {0*vdd})
rd0 d0_s d0 20k
vd1 d1_s 0 pwl(0 {0*vdd} 150n {0*vdd} 160n {1*vdd})
rd1 d1_s d1 20k
vd2 d2_s 0 pwl(0 {1*vdd} 150n {1*vdd} 160n {0*vdd})
rd2 d2_s d2 20k
vd3 d3_s 0 pwl(0 {0*vdd} 150n {0*vdd} 160n {1*vdd})
rd3 d3_s d3 20k
vopen open_s 0 pwl(0 {vdd} 100n {vdd} 110n 0 300n 0 310n {vdd})
ropen open_s latch_open 20k
vren ren_s 0 pwl(0 0 450n 0 460n {vdd} 650n {vdd} 660n 0 850n 0 860n {vdd})
rren ren_s ren 20k

* READ DATA
* One column of each bit group rises during the first read, and every RD is low during the second.
vrd rd_s 0 pwl(0 0 500n 0 510n {vdd} 700n {vdd} 710n 0)
vrd0 rd0_s 0 0
rrd0 rd_s rd0 20k
rrd1 rd0_s rd1 20k
rrd2 rd0_s rd2 20k
rrd3 rd0_s rd3 20k
rrd4 rd0_s rd4 20k
rrd5 rd_s rd5 20k
rrd6 rd0_s rd6 20k
rrd7 rd0_s rd7 20k
rrd8 rd0_s rd8 20k
rrd9 rd0_s rd9 20k
rrd10 rd_s rd10 20k
rrd11 rd0_s rd11 20k
rrd12 rd0_s rd12 20k
rrd13 rd0_s rd13 20k
rrd14 rd0_s rd14 20k
rrd15 rd_s rd15 20k

xdut ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 latch_open ren
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ ce_l we_l ra0 ra1 ra2 ra3 ca0 ca1 dl0 dl1 dl2 dl3 vdd 0 smidgeram_io

* LOADS
* Latched signals carry about 6 fF of decoder or phase generator inputs and wire, Q the 10 fF pin load.
cce_l ce_l 0 6f
cwe_l we_l 0 6f
cca0 ca0 0 6f
cca1 ca1 0 6f
cra0 ra0 0 6f
cra1 ra1 0 6f
cra2 ra2 0 6f
cra3 ra3 0 6f
cdl0 dl0 0 6f
cdl1 dl1 0 6f
cdl2 dl2 0 6f
cdl3 dl3 0 6f
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f

* STORAGE NODES
.ic v(xdut.xlce_l.x)={0*vdd} v(xdut.xlwe_l.x)={1*vdd} v(xdut.xlca0.x)={0*vdd} v(xdut.xlca1.x)={1*vdd}
.ic v(xdut.xlra0.x)={0*vdd} v(xdut.xlra1.x)={1*vdd} v(xdut.xlra2.x)={0*vdd} v(xdut.xlra3.x)={1*vdd}
.ic v(xdut.xldl0.x)={0*vdd} v(xdut.xldl1.x)={1*vdd} v(xdut.xldl2.x)={0*vdd} v(xdut.xldl3.x)={1*vdd}
.ic v(xdut.xql0.x)={vdd} v(xdut.xql1.x)={vdd} v(xdut.xql2.x)={vdd} v(xdut.xql3.x)={vdd}

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.2n 1000n 0 1n
let vh = 0.5*v(vdd)[0]
let vl = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]

* CAPTURE AND HOLD
let io_ok = 1
meas tran ce_l_held find v(ce_l) at=250n
meas tran ce_l_next find v(ce_l) at=450n
let io_ok = io_ok * (ce_l_held gt vhi) * (ce_l_next lt vl)
meas tran we_l_held find v(we_l) at=250n
meas tran we_l_next find v(we_l) at=450n
let io_ok = io_ok * (we_l_held lt vl) * (we_l_next gt vhi)
meas tran ca0_held find v(ca0) at=250n
meas tran ca0_next find v(ca0) at=450n
let io_ok = io_ok * (ca0_held gt vhi) * (ca0_next lt vl)
meas tran ca1_held find v(ca1) at=250n
meas tran ca1_next find v(ca1) at=450n
let io_ok = io_ok * (ca1_held lt vl) * (ca1_next gt vhi)
meas tran ra0_held find v(ra0) at=250n
meas tran ra0_next find v(ra0) at=450n
let io_ok = io_ok * (ra0_held gt vhi) * (ra0_next lt vl)
meas tran ra1_held find v(ra1) at=250n
meas tran ra1_next find v(ra1) at=450n
let io_ok = io_ok * (ra1_held lt vl) * (ra1_next gt vhi)
meas tran ra2_held find v(ra2) at=250n
meas tran ra2_next find v(ra2) at=450n
let io_ok = io_ok * (ra2_held gt vhi) * (ra2_next lt vl)
meas tran ra3_held find v(ra3) at=250n
meas tran ra3_next find v(ra3) at=450n
let io_ok = io_ok * (ra3_held lt vl) * (ra3_next gt vhi)
meas tran dl0_held find v(dl0) at=250n
meas tran dl0_next find v(dl0) at=450n
let io_ok = io_ok * (dl0_held gt vhi) * (dl0_next lt vl)
meas tran dl1_held find v(dl1) at=250n
meas tran dl1_next find v(dl1) at=450n
let io_ok = io_ok * (dl1_held lt vl) * (dl1_next gt vhi)
meas tran dl2_held find v(dl2) at=250n
meas tran dl2_next find v(dl2) at=450n
let io_ok = io_ok * (dl2_held gt vhi) * (dl2_next lt vl)
meas tran dl3_held find v(dl3) at=250n
meas tran dl3_next find v(dl3) at=450n
let io_ok = io_ok * (dl3_held lt vl) * (dl3_next gt vhi)

* READ PATH
meas tran rd_rise when v(rd0)=$&vh rise=1
let t_rd_to_q_ns = 0
meas tran q0_rise when v(q0)=$&vh rise=1
meas tran q0_read find v(q0) at=640n
meas tran q0_hold find v(q0) at=840n
meas tran q0_zero find v(q0) at=990n
let io_ok = io_ok * (q0_read gt vhi) * (q0_hold gt vhi) * (q0_zero lt vl)
let t_q = (q0_rise - rd_rise)*1e9
let t_rd_to_q_ns = (t_rd_to_q_ns + t_q + abs(t_rd_to_q_ns - t_q))/2
meas tran q1_rise when v(q1)=$&vh rise=1
meas tran q1_read find v(q1) at=640n
meas tran q1_hold find v(q1) at=840n
meas tran q1_zero find v(q1) at=990n
let io_ok = io_ok * (q1_read gt vhi) * (q1_hold gt vhi) * (q1_zero lt vl)
let t_q = (q1_rise - rd_rise)*1e9
let t_rd_to_q_ns = (t_rd_to_q_ns + t_q + abs(t_rd_to_q_ns - t_q))/2
meas tran q2_rise when v(q2)=$&vh rise=1
meas tran q2_read find v(q2) at=640n
meas tran q2_hold find v(q2) at=840n
meas tran q2_zero find v(q2) at=990n
let io_ok = io_ok * (q2_read gt vhi) * (q2_hold gt vhi) * (q2_zero lt vl)
let t_q = (q2_rise - rd_rise)*1e9
let t_rd_to_q_ns = (t_rd_to_q_ns + t_q + abs(t_rd_to_q_ns - t_q))/2
meas tran q3_rise when v(q3)=$&vh rise=1
meas tran q3_read find v(q3) at=640n
meas tran q3_hold find v(q3) at=840n
meas tran q3_zero find v(q3) at=990n
let io_ok = io_ok * (q3_read gt vhi) * (q3_hold gt vhi) * (q3_zero lt vl)
let t_q = (q3_rise - rd_rise)*1e9
let t_rd_to_q_ns = (t_rd_to_q_ns + t_q + abs(t_rd_to_q_ns - t_q))/2
echo "t_rd_to_q_ns = $&t_rd_to_q_ns"
echo "io_ok = $&io_ok"
.endc
.end
