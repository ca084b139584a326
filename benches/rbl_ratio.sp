* rbl_ratio: read current of one cell over the leakage of the other 15 with RBL at VDDA
vdd vdda 0 {vdd}
vsel vdda rbl_selected 0
vuns vdda rbl_unselected 0

* SELECTED CELL STORING 1
xs vdda vdda 0 0 vdda rbl_selected 0 vdda 0 smidgeram_bitcell

* UNSELECTED CELLS STORING 1
xu1 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu2 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu3 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu4 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu5 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu6 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu7 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu8 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu9 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu10 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu11 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu12 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu13 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu14 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell
xu15 vdda vdda 0 0 0 rbl_unselected 0 vdda 0 smidgeram_bitcell

* CELL STATES
* The operating point alone can settle a cell at 0 at fast_hot, so the states are held by .ic and the
* currents are read at the end of a short transient, once the cells have let go of their initial conditions.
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

.control
set num_threads=1
save v(vdda) v(xs.q) v(xu1.q) v(xu15.q) i(vsel) i(vuns)
tran 0.1n 40n 0 1n
let last = length(time) - 1
let q_ok = v(xs.q)[last] / v(vdda)[last]
let qu_first_ok = v(xu1.q)[last] / v(vdda)[last]
let qu_last_ok = v(xu15.q)[last] / v(vdda)[last]
if q_ok < 0.9 | qu_first_ok < 0.9 | qu_last_ok < 0.9
  echo "error: a cell lost its 1"
  quit 1
end
let on_off = i(vsel)[last] / i(vuns)[last]
let i_on_na = i(vsel)[last] * 1e9
let i_off_na = i(vuns)[last] * 1e9
echo "on_off = $&on_off"
echo "i_on_na = $&i_on_na"
echo "i_off_na = $&i_off_na"
.endc
.end
