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

* PRELOAD CHECK
let last = length(time) - 1
let q_share = v(xcell.q)[last] / v(vdda)[last]
let qb_share = v(xcell.qb)[last] / v(vdda)[last]
if q_share < 0.9 | qb_share > 0.1
  echo "error: the cell lost its 1"
  quit 1
end

* CURRENT BY PATH
let i_vdda = -(i(vvdda) + i(vbl) + i(vblb) + i(vrgnd) + i(vrbl))
let i_supply = -i(vvdda)
let i_write = -(i(vbl) + i(vblb))
let i_read = -(i(vrgnd) + i(vrbl))
meas tran i_avg avg i_vdda from=1u to=2u
meas tran i_latch avg i_supply from=1u to=2u
meas tran i_stack avg i_write from=1u to=2u
meas tran i_port avg i_read from=1u to=2u
let i_cell_na = i_avg * 1e9
let i_latch_na = i_latch * 1e9
let i_write_stack_na = i_stack * 1e9
let i_read_stack_na = i_port * 1e9
echo "i_cell_na = $&i_cell_na"
echo "i_latch_na = $&i_latch_na"
echo "i_write_stack_na = $&i_write_stack_na"
echo "i_read_stack_na = $&i_read_stack_na"
.endc
.end
