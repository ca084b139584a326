* write_margin: bit-line sweep write of one bit cell

* SUPPLY
vvdda vdda 0 {vdd}

* BIT LINES
* BL falls from 1 us to 21 us and writes Q low. WL and HS drop while BL
* returns, then BLB falls from 24 us to 44 us and writes QB low. The ramps
* are slow enough for the cell to follow them as a DC sweep.
vbl  bld  0 pwl(0 {vdd} 1u {vdd} 21u 0 22u 0 23u {vdd})
rbl  bld  bl 20k
vblb blbd 0 pwl(0 {vdd} 24u {vdd} 44u 0)
rblb blbd blb 20k

* WORD LINE AND HALF SELECT
vwl  wld  0 pwl(0 {vdd} 22u {vdd} 22.01u 0 23.5u 0 23.51u {vdd})
rwl  wld  wl 20k
vhs  hsd  0 pwl(0 {vdd} 22u {vdd} 22.01u 0 23.5u 0 23.51u {vdd})
rhs  hsd  hs 20k

* READ PORT IDLE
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
tran 20n 44u 0 20n
write write_margin.raw v(bl) v(blb) v(xcell.q) v(xcell.qb) v(vdda)
.endc
.end
