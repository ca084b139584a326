* keeper_ratio: keeper current against one cell read current at the RBL trip point
vdd vdda 0 {vdd}
vx x 0 0

* RBL COPIES OF THE SWEEP
ea na 0 x 0 {vdd}
eb nb 0 x 0 {vdd}
ec nc 0 x 0 {vdd}
ed nd 0 x 0 {vdd}
va na rbla 0
vb nb rblb 0
vc nc rblc 0
vd nd rbld 0

* READ COLUMN FOR THE TRIP POINT
xa rbla vdda rda vdda 0 smidgeram_read_column

* READ COLUMN WITH THE KEEPER FULLY ON
xb rblb vdda rdb vdda 0 smidgeram_read_column
vrdb rdb 0 0

* SELECTED CELL STORING 1
xs vdda vdda 0 0 vdda rblc 0 vdda 0 smidgeram_bitcell

* UNSELECTED CELLS STORING 1, THE WORST BACKGROUND
xu1 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu2 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu3 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu4 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu5 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu6 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu7 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu8 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu9 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu10 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu11 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu12 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu13 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu14 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell
xu15 vdda vdda 0 0 0 rbld 0 vdda 0 smidgeram_bitcell

* SELECTED CELL STORING 0
* In a read of 0 its N8 is on, so its N7 leaks into RBL with the full swing across it.
xz vdda vdda 0 0 vdda rbld 0 vdda 0 smidgeram_bitcell

* CELL STATES
.nodeset v(xs.q)={vdd} v(xs.qb)=0
.ic v(xs.q)={vdd} v(xs.qb)=0
.nodeset v(xu1.q)={vdd} v(xu1.qb)=0
.ic v(xu1.q)={vdd} v(xu1.qb)=0
.nodeset v(xu2.q)={vdd} v(xu2.qb)=0
.ic v(xu2.q)={vdd} v(xu2.qb)=0
.nodeset v(xu3.q)={vdd} v(xu3.qb)=0
.ic v(xu3.q)={vdd} v(xu3.qb)=0
.nodeset v(xu4.q)={vdd} v(xu4.qb)=0
.ic v(xu4.q)={vdd} v(xu4.qb)=0
.nodeset v(xu5.q)={vdd} v(xu5.qb)=0
.ic v(xu5.q)={vdd} v(xu5.qb)=0
.nodeset v(xu6.q)={vdd} v(xu6.qb)=0
.ic v(xu6.q)={vdd} v(xu6.qb)=0
.nodeset v(xu7.q)={vdd} v(xu7.qb)=0
.ic v(xu7.q)={vdd} v(xu7.qb)=0
.nodeset v(xu8.q)={vdd} v(xu8.qb)=0
.ic v(xu8.q)={vdd} v(xu8.qb)=0
.nodeset v(xu9.q)={vdd} v(xu9.qb)=0
.ic v(xu9.q)={vdd} v(xu9.qb)=0
.nodeset v(xu10.q)={vdd} v(xu10.qb)=0
.ic v(xu10.q)={vdd} v(xu10.qb)=0
.nodeset v(xu11.q)={vdd} v(xu11.qb)=0
.ic v(xu11.q)={vdd} v(xu11.qb)=0
.nodeset v(xu12.q)={vdd} v(xu12.qb)=0
.ic v(xu12.q)={vdd} v(xu12.qb)=0
.nodeset v(xu13.q)={vdd} v(xu13.qb)=0
.ic v(xu13.q)={vdd} v(xu13.qb)=0
.nodeset v(xu14.q)={vdd} v(xu14.qb)=0
.ic v(xu14.q)={vdd} v(xu14.qb)=0
.nodeset v(xu15.q)={vdd} v(xu15.qb)=0
.ic v(xu15.q)={vdd} v(xu15.qb)=0
.nodeset v(xz.q)=0 v(xz.qb)={vdd}
.ic v(xz.q)=0 v(xz.qb)={vdd}

.control
set num_threads=1
dc vx 0 1 0.002
meas dc x_trip when v(rda)=v(rbla) cross=1
meas dc q_low min v(xs.q)
meas dc z_high max v(xz.q)
meas dc ik find i(vb) at=x_trip
meas dc ir find i(vc) at=x_trip
meas dc il find i(vd) at=1
let supply = v(vdda)[0]
let q_ok = q_low / supply
if q_ok < 0.9
  echo "error: the selected cell lost its 1"
  quit 1
end
let z_ok = z_high / supply
if z_ok > 0.1
  echo "error: the selected cell storing 0 lost it"
  quit 1
end
let keeper_ratio = -ik / ir
let i_keeper_na = -ik * 1e9
let i_read_na = ir * 1e9
let i_leak_na = il * 1e9
let keeper_over_leak = -ik / il
let trip_mv = x_trip * supply * 1000
echo "keeper_ratio = $&keeper_ratio"
echo "i_keeper_na = $&i_keeper_na"
echo "i_read_na = $&i_read_na"
echo "i_leak_na = $&i_leak_na"
echo "keeper_over_leak = $&keeper_over_leak"
echo "trip_mv = $&trip_mv"
.endc
.end
