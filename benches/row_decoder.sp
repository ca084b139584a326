* row_decoder: write pulse on row 5, then read pulse on row 10, with cell and wire loads
.param tr=10n
vdd vdd 0 {vdd}

* INPUTS THROUGH 20 KOHM
vra0 ra0_s 0 pwl(0 {vdd} 350n {vdd} 360n 0)
vra1 ra1_s 0 pwl(0 0 350n 0 360n {vdd})
vra2 ra2_s 0 pwl(0 {vdd} 350n {vdd} 360n 0)
vra3 ra3_s 0 pwl(0 0 350n 0 360n {vdd})
vwen wen_s 0 pwl(0 0 100n 0 110n {vdd} 300n {vdd} 310n 0)
vren ren_s 0 pwl(0 0 500n 0 510n {vdd} 700n {vdd} 710n 0)
rra0 ra0_s ra0 20k
rra1 ra1_s ra1 20k
rra2 ra2_s ra2 20k
rra3 ra3_s ra3 20k
rwen wen_s wen 20k
rren ren_s ren 20k

xdut ra0 ra1 ra2 ra3 wen ren
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 smidgeram_row_decoder

* WIRE, 2 FF PER CELL PITCH
cwl0 wl0 0 32f
crwl0 rwl0 0 32f
cwl1 wl1 0 32f
crwl1 rwl1 0 32f
cwl2 wl2 0 32f
crwl2 rwl2 0 32f
cwl3 wl3 0 32f
crwl3 rwl3 0 32f
cwl4 wl4 0 32f
crwl4 rwl4 0 32f
cwl5 wl5 0 32f
crwl5 rwl5 0 32f
cwl6 wl6 0 32f
crwl6 rwl6 0 32f
cwl7 wl7 0 32f
crwl7 rwl7 0 32f
cwl8 wl8 0 32f
crwl8 rwl8 0 32f
cwl9 wl9 0 32f
crwl9 rwl9 0 32f
cwl10 wl10 0 32f
crwl10 rwl10 0 32f
cwl11 wl11 0 32f
crwl11 rwl11 0 32f
cwl12 wl12 0 32f
crwl12 rwl12 0 32f
cwl13 wl13 0 32f
crwl13 rwl13 0 32f
cwl14 wl14 0 32f
crwl14 rwl14 0 32f
cwl15 wl15 0 32f
crwl15 rwl15 0 32f

* GATE LOAD OF ROWS WITHOUT CELLS
cgwl0 wl0 0 60f
cgrwl0 rwl0 0 12f
cgwl1 wl1 0 60f
cgrwl1 rwl1 0 12f
cgwl2 wl2 0 60f
cgrwl2 rwl2 0 12f
cgwl3 wl3 0 60f
cgrwl3 rwl3 0 12f
cgwl4 wl4 0 60f
cgrwl4 rwl4 0 12f
cgwl6 wl6 0 60f
cgrwl6 rwl6 0 12f
cgwl7 wl7 0 60f
cgrwl7 rwl7 0 12f
cgwl8 wl8 0 60f
cgrwl8 rwl8 0 12f
cgwl9 wl9 0 60f
cgrwl9 rwl9 0 12f
cgwl11 wl11 0 60f
cgrwl11 rwl11 0 12f
cgwl12 wl12 0 60f
cgrwl12 rwl12 0 12f
cgwl13 wl13 0 60f
cgrwl13 rwl13 0 12f
cgwl14 wl14 0 60f
cgrwl14 rwl14 0 12f
cgwl15 wl15 0 60f
cgrwl15 rwl15 0 12f

* CELLS OF ROWS 5 AND 10
xc5_0 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_1 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_2 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_3 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_4 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_5 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_6 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_7 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_8 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_9 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_10 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_11 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_12 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_13 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_14 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc5_15 vdd vdd wl5 0 rwl5 vdd vdd vdd 0 smidgeram_bitcell
xc10_0 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_1 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_2 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_3 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_4 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_5 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_6 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_7 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_8 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_9 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_10 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_11 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_12 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_13 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_14 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell
xc10_15 vdd vdd wl10 0 rwl10 vdd vdd vdd 0 smidgeram_bitcell

.ic v(xc5_0.q)=0 v(xc5_0.qb)={vdd}
.ic v(xc5_1.q)=0 v(xc5_1.qb)={vdd}
.ic v(xc5_2.q)=0 v(xc5_2.qb)={vdd}
.ic v(xc5_3.q)=0 v(xc5_3.qb)={vdd}
.ic v(xc5_4.q)=0 v(xc5_4.qb)={vdd}
.ic v(xc5_5.q)=0 v(xc5_5.qb)={vdd}
.ic v(xc5_6.q)=0 v(xc5_6.qb)={vdd}
.ic v(xc5_7.q)=0 v(xc5_7.qb)={vdd}
.ic v(xc5_8.q)=0 v(xc5_8.qb)={vdd}
.ic v(xc5_9.q)=0 v(xc5_9.qb)={vdd}
.ic v(xc5_10.q)=0 v(xc5_10.qb)={vdd}
.ic v(xc5_11.q)=0 v(xc5_11.qb)={vdd}
.ic v(xc5_12.q)=0 v(xc5_12.qb)={vdd}
.ic v(xc5_13.q)=0 v(xc5_13.qb)={vdd}
.ic v(xc5_14.q)=0 v(xc5_14.qb)={vdd}
.ic v(xc5_15.q)=0 v(xc5_15.qb)={vdd}
.ic v(xc10_0.q)=0 v(xc10_0.qb)={vdd}
.ic v(xc10_1.q)=0 v(xc10_1.qb)={vdd}
.ic v(xc10_2.q)=0 v(xc10_2.qb)={vdd}
.ic v(xc10_3.q)=0 v(xc10_3.qb)={vdd}
.ic v(xc10_4.q)=0 v(xc10_4.qb)={vdd}
.ic v(xc10_5.q)=0 v(xc10_5.qb)={vdd}
.ic v(xc10_6.q)=0 v(xc10_6.qb)={vdd}
.ic v(xc10_7.q)=0 v(xc10_7.qb)={vdd}
.ic v(xc10_8.q)=0 v(xc10_8.qb)={vdd}
.ic v(xc10_9.q)=0 v(xc10_9.qb)={vdd}
.ic v(xc10_10.q)=0 v(xc10_10.qb)={vdd}
.ic v(xc10_11.q)=0 v(xc10_11.qb)={vdd}
.ic v(xc10_12.q)=0 v(xc10_12.qb)={vdd}
.ic v(xc10_13.q)=0 v(xc10_13.qb)={vdd}
.ic v(xc10_14.q)=0 v(xc10_14.qb)={vdd}
.ic v(xc10_15.q)=0 v(xc10_15.qb)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd wen ren wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
tran 0.2n 800n 0 1n
let supply = v(vdd)[0]
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9
set half = "$&half"
set low = "$&low"
set high = "$&high"
meas tran wl_rise_delay trig v(wen) val=$half rise=1 targ v(wl5) val=$half rise=1
meas tran wl_fall_delay trig v(wen) val=$half fall=1 targ v(wl5) val=$half fall=1
meas tran wl_rise_time trig v(wl5) val=$low rise=1 targ v(wl5) val=$high rise=1
meas tran wl_fall_time trig v(wl5) val=$high fall=1 targ v(wl5) val=$low fall=1
meas tran rwl_rise_delay trig v(ren) val=$half rise=1 targ v(rwl10) val=$half rise=1
meas tran rwl_fall_delay trig v(ren) val=$half fall=1 targ v(rwl10) val=$half fall=1
meas tran rwl_rise_time trig v(rwl10) val=$low rise=1 targ v(rwl10) val=$high rise=1
meas tran rwl_fall_time trig v(rwl10) val=$high fall=1 targ v(rwl10) val=$low fall=1
meas tran wl_peak max v(wl5)
meas tran rwl_peak max v(rwl10)

* Highest level reached by any line that must stay low
let idle_peak = 0
foreach line wl0 wl1 wl2 wl3 wl4 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl11 rwl12 rwl13 rwl14 rwl15
  let peak = vecmax(v($line))
  if peak > idle_peak
    let idle_peak = peak
  end
end

let wl_rise_ns = wl_rise_delay * 1e9
let wl_fall_ns = wl_fall_delay * 1e9
let wl_rise_edge_ns = wl_rise_time * 1e9
let wl_fall_edge_ns = wl_fall_time * 1e9
let rwl_rise_ns = rwl_rise_delay * 1e9
let rwl_fall_ns = rwl_fall_delay * 1e9
let rwl_rise_edge_ns = rwl_rise_time * 1e9
let rwl_fall_edge_ns = rwl_fall_time * 1e9
let wl_high_mv = wl_peak * 1000
let rwl_high_mv = rwl_peak * 1000
let idle_peak_mv = idle_peak * 1000
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "wl_rise_edge_ns = $&wl_rise_edge_ns"
echo "wl_fall_edge_ns = $&wl_fall_edge_ns"
echo "rwl_rise_ns = $&rwl_rise_ns"
echo "rwl_fall_ns = $&rwl_fall_ns"
echo "rwl_rise_edge_ns = $&rwl_rise_edge_ns"
echo "rwl_fall_edge_ns = $&rwl_fall_edge_ns"
echo "wl_high_mv = $&wl_high_mv"
echo "rwl_high_mv = $&rwl_high_mv"
echo "idle_peak_mv = $&idle_peak_mv"
.endc
.end
