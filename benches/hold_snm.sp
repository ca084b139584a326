* hold_snm: butterfly of one bit cell in hold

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

* NODE FORCING
* The sweep source runs from 0 to 1 and is scaled by vdd, because the control
* section cannot read {vdd}. Each side is forced through 1 mohm while the other
* side's path is set to 1e15 ohm, which leaves the node free.
vsweep unit 0 0
eforce force 0 unit 0 {vdd}
rforceq  force xcell.q  1m
rforceqb force xcell.qb 1e15

.control
set num_threads=1
dc vsweep 0 1 0.004
write hold_snm.raw v(xcell.q) v(xcell.qb) v(vdda)
set appendwrite
alter rforceq resistance=1e15
alter rforceqb resistance=1m
dc vsweep 0 1 0.004
write hold_snm.raw v(xcell.q) v(xcell.qb) v(vdda)
.endc
.end
