* phase_order: edge order of the phase generator over a write and a read cycle
vdd vdd 0 {vdd}

* CLOCK AND LATCHED CYCLE TYPE THROUGH 20 KOHM
* CE_L and WE_L come from the input latches, so they move only after LATCH_OPEN has risen.
vclk clk_s 0 pulse(0 {vdd} 100n 10n 10n 240n 500n)
vce ce_s 0 {vdd}
vwe we_s 0 pwl(0 {vdd} 500n {vdd} 510n 0)
rclk clk_s clk 20k
rce ce_s ce_l 20k
rwe we_s we_l 20k

xdut clk ce_l we_l latch_open pch_n wen ren wrel_n vdd 0 smidgeram_phase_generator

* LOADS
* WEN, REN: 16 row NAND3 inputs (1.05 um each, 15 fF), 4 column decoder inputs and 12 fF of wire
* PCH_N: 16 precharge gates of 0.3 um and 9 fF of wire. WREL_N: 4 column decoder inputs and 6 fF of wire.
* LATCH_OPEN: 12 latch enables of about 0.7 fF and 10 fF of wire.
cwen wen 0 32f
cren ren 0 32f
cpch pch_n 0 15f
cwrel wrel_n 0 8f
clatch latch_open 0 18f

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.2n 1050n 0 1n
let vh = 0.5*v(vdd)[0]
let vl = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]

* EDGE TIMES
meas tran clk_r1 when v(clk)=$&vh rise=1
meas tran clk_r2 when v(clk)=$&vh rise=2
meas tran clk_f1 when v(clk)=$&vh fall=1
meas tran clk_f2 when v(clk)=$&vh fall=2
meas tran wen_r when v(wen)=$&vh rise=1
meas tran ren_r when v(ren)=$&vh rise=1
meas tran wen_off when v(wen)=$&vl fall=1
meas tran ren_off when v(ren)=$&vl fall=1
meas tran open_f1 when v(latch_open)=$&vh fall=1
meas tran open_f2 when v(latch_open)=$&vh fall=2
meas tran wrel_f when v(wrel_n)=$&vh fall=1
meas tran pch_f1 when v(pch_n)=$&vh fall=1
meas tran pch_f2 when v(pch_n)=$&vh fall=2
meas tran open_r1 when v(latch_open)=$&vh rise=1
meas tran open_r2 when v(latch_open)=$&vh rise=2

* START AND END OF THE RELEASE EDGES
meas tran wrel_s when v(wrel_n)=$&vhi fall=1
meas tran pch_s1 when v(pch_n)=$&vhi fall=1
meas tran pch_s2 when v(pch_n)=$&vhi fall=2
meas tran open_s1 when v(latch_open)=$&vl rise=1
meas tran open_s2 when v(latch_open)=$&vl rise=2
meas tran wrel_e when v(wrel_n)=$&vl fall=1
meas tran pch_e1 when v(pch_n)=$&vl fall=1
meas tran pch_e2 when v(pch_n)=$&vl fall=2

* FIGURES
* ngspice has no two-argument min or max, so they are written with abs().
let t_clk_to_wen_ns = (wen_r - clk_r1)*1e9
let t_clk_to_ren_ns = (ren_r - clk_r2)*1e9
let t_clk_to_en_ns = (t_clk_to_wen_ns + t_clk_to_ren_ns - abs(t_clk_to_wen_ns - t_clk_to_ren_ns))/2
let pch1 = (wrel_f + pch_f1 - abs(wrel_f - pch_f1))/2
let rel1 = (pch1 + open_r1 - abs(pch1 - open_r1))/2 - clk_f1
let rel2 = (pch_f2 + open_r2 - abs(pch_f2 - open_r2))/2 - clk_f2
let t_fall_to_release_ns = (rel1 + rel2 - abs(rel1 - rel2))/2*1e9
let first1 = (wrel_s + pch_s1 - abs(wrel_s - pch_s1))/2
let mar1 = (first1 + open_s1 - abs(first1 - open_s1))/2 - wen_off
let mar2 = (pch_s2 + open_s2 - abs(pch_s2 - open_s2))/2 - ren_off
let order_margin_ns = (mar1 + mar2 - abs(mar1 - mar2))/2*1e9
let close1 = open_f1 - clk_r1
let close2 = open_f2 - clk_r2
let latch_close_ns = (close1 + close2 + abs(close1 - close2))/2*1e9
let last1 = open_s1 - (wrel_e + pch_e1 + abs(wrel_e - pch_e1))/2
let last2 = open_s2 - pch_e2
let latch_last_ns = (last1 + last2 - abs(last1 - last2))/2*1e9
echo "t_clk_to_en_ns = $&t_clk_to_en_ns"
echo "t_clk_to_wen_ns = $&t_clk_to_wen_ns"
echo "t_clk_to_ren_ns = $&t_clk_to_ren_ns"
echo "t_fall_to_release_ns = $&t_fall_to_release_ns"
echo "order_margin_ns = $&order_margin_ns"
echo "latch_close_ns = $&latch_close_ns"
echo "latch_last_ns = $&latch_last_ns"
.endc
.end
