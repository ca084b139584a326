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
.nodeset v(xs.q)={vdd} v(xs.qb)=0
.nodeset v(xu1.q)={vdd} v(xu1.qb)=0
.nodeset v(xu2.q)={vdd} v(xu2.qb)=0
.nodeset v(xu3.q)={vdd} v(xu3.qb)=0
.nodeset v(xu4.q)={vdd} v(xu4.qb)=0
.nodeset v(xu5.q)={vdd} v(xu5.qb)=0
.nodeset v(xu6.q)={vdd} v(xu6.qb)=0
.nodeset v(xu7.q)={vdd} v(xu7.qb)=0
.nodeset v(xu8.q)={vdd} v(xu8.qb)=0
.nodeset v(xu9.q)={vdd} v(xu9.qb)=0
.nodeset v(xu10.q)={vdd} v(xu10.qb)=0
.nodeset v(xu11.q)={vdd} v(xu11.qb)=0
.nodeset v(xu12.q)={vdd} v(xu12.qb)=0
.nodeset v(xu13.q)={vdd} v(xu13.qb)=0
.nodeset v(xu14.q)={vdd} v(xu14.qb)=0
.nodeset v(xu15.q)={vdd} v(xu15.qb)=0

.control
set num_threads=1
op
let q_ok = v(xs.q) / v(vdda)
let qu_ok = v(xu15.q) / v(vdda)
if q_ok < 0.9 | qu_ok < 0.9
  echo "error: a cell lost its 1"
  quit 1
end
let on_off = i(vsel) / i(vuns)
let i_on_na = i(vsel) * 1e9
let i_off_na = i(vuns) * 1e9
echo "on_off = $&on_off"
echo "i_on_na = $&i_on_na"
echo "i_off_na = $&i_off_na"
.endc
.end
