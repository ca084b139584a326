* cell_leakage: hold current of one bit cell, all of it drawn from VDDA

* SUPPLY AND HOLD BIAS
vvdda vdda 0 {vdd}
vbl  bld  0 {vdd}
rbl  bld  bl 20k
vblb blbd 0 {vdd}
rblb blbd blb 20k
vwl  wld  0 0
rwl  wld  wl 20k
vhs  hsd  0 0
rhs  hsd  hs 20k
vrwl rwld 0 0
rrwl rwld rwl 20k
vrgnd rgndd 0 {vdd}
rrgnd rgndd rgnd 20k
vrbl rbld 0 {vdd}
rrbl rbld rbl 20k

xcell bl blb wl hs rwl rbl rgnd vdda 0 smidgeram_bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
tran 1n 2u 0 10n
let i_vdda = -(i(vvdda) + i(vbl) + i(vblb) + i(vrgnd) + i(vrbl))
meas tran i_avg avg i_vdda from=1u to=2u
let i_cell_na = i_avg * 1e9
echo "i_cell_na = $&i_cell_na"
.endc
.end
