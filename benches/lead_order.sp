* lead_order: pins, input latches, phase generator and decoders, with every input arriving at the setup time, array as lumped loads
.include spice/smidgeram_io.spice

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* PINS THROUGH 20 KOHM
* The operating point is idle at row 15, select 3, with the latches open as after an idle cycle. Cycle 0
* writes 1111 to row 0, select 0, and cycle 1 reads row 15, select 3, so every row predecode line, column
* select and cycle select that the access uses moves in each access. Each input crosses half supply 40 ns
* before the rising CLK edge (the pin table's setup time) and holds until the setup time of the next cycle.
VCLK CLK_SRC 0 pulse(0 {vdd} 245n 10n 10n 240n 500n)
RCLK CLK_SRC CLK 20k
VCE CE_SRC 0 pwl(0 0 205n 0 215n {vdd})
RCE CE_SRC CE 20k
VWE WE_SRC 0 pwl(0 0 205n 0 215n {vdd} 705n {vdd} 715n 0)
RWE WE_SRC WE 20k
VADDR ADDR_SRC 0 pwl(0 {vdd} 205n {vdd} 215n 0 705n 0 715n {vdd})
RA0 ADDR_SRC A0 20k
RA1 ADDR_SRC A1 20k
RA2 ADDR_SRC A2 20k
RA3 ADDR_SRC A3 20k
RA4 ADDR_SRC A4 20k
RA5 ADDR_SRC A5 20k
VDATA DATA_SRC 0 pwl(0 0 205n 0 215n {vdd})
RD0 DATA_SRC D0 20k
RD1 DATA_SRC D1 20k
RD2 DATA_SRC D2 20k
RD3 DATA_SRC D3 20k

* The periphery and its loads below are those of benches/periphery.sp, line for line, so that both benches time
* the same circuit; a change to one belongs in the other.
* PERIPHERY
XIO CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 LATCH_OPEN REN
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ CE_L WE_L RA0 RA1 RA2 RA3 CA0 CA1 DL0 DL1 DL2 DL3 VDD 0 smidgeram_io
XPHASE CLK CE_L WE_L LATCH_OPEN PCH_N WEN REN WREL_N VDD 0 smidgeram_phase_generator
XROW RA0 RA1 RA2 RA3 WEN REN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD 0 smidgeram_row_decoder
XCOL CA0 CA1 DL0 DL1 DL2 DL3 WEN REN WREL_N HS0 HS1 HS2 HS3 RGND0 RGND1 RGND2 RGND3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VDDA 0 smidgeram_column_decoder
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f

* PERIPHERY WIRE, AS IN THE MACRO
CWPINCLK CLK 0 5f
CWPINCE CE 0 5f
CWPINWE WE 0 5f
CWPINA0 A0 0 5f
CWPINA1 A1 0 5f
CWPINA2 A2 0 5f
CWPINA3 A3 0 5f
CWPINA4 A4 0 5f
CWPINA5 A5 0 5f
CWPIND0 D0 0 5f
CWPIND1 D1 0 5f
CWPIND2 D2 0 5f
CWPIND3 D3 0 5f
CWPCH PCH_N 0 9f
CWWEN WEN 0 12f
CWREN REN 0 12f
CWWREL WREL_N 0 6f
CWLATCH LATCH_OPEN 0 10f

* ARRAY LOADS ON THE LINES THAT THE MARGIN TIMES
* One kit device a line carries the gates or diffusions of its cells, with source and drain at VSS so that the
* gate sees its full channel. That overstates the cell load a little, which errs towards a late line.
XLWL0 0 WL0 0 0 sg13_lv_nmos w=25.6u l=0.30u ng=16 $ 32 N3 N4 gates
XLRWL15 0 RWL15 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=16 $ 16 N8 gates
XLHS0 0 HS0 0 0 sg13_lv_nmos w=102.4u l=0.14u ng=64 $ 128 N5 N6 gates
XLHS3 0 HS3 0 0 sg13_lv_nmos w=102.4u l=0.14u ng=64 $ 128 N5 N6 gates
XLRGND0 RGND0 0 RGND0 0 sg13_lv_nmos w=25.6u l=0.13u ng=16 $ 64 N8 sources
XLRGND3 RGND3 0 RGND3 0 sg13_lv_nmos w=25.6u l=0.13u ng=16 $ 64 N8 sources
XLPCH VDDA PCH_N VDDA VDDA sg13_lv_pmos w=4.8u l=0.13u ng=16 $ 16 precharge gates
CWWL0 WL0 0 8f
CWRWL15 RWL15 0 8f
CWHS0 HS0 0 59.2f
CWHS3 HS3 0 59.2f
CWRGND0 RGND0 0 59.2f
CWRGND3 RGND3 0 59.2f
CWBL0 BL0 0 20f
CWBLB0 BLB0 0 20f

.control
set num_threads=1
save v(vdd) v(clk) v(wen) v(ren) v(rwl15) v(latch_open) v(xrow.pl0) v(xrow.pl3) v(xrow.ph0) v(xrow.ph3)
+ v(xcol.sel0) v(xcol.sel3) v(xcol.dl_n0) v(xphase.wsel) v(xphase.rsel)
tran 1n 1000n 0 2n
let vh = 0.5*v(vdd)[0]
let vl = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]

* A line has settled at its last crossing of 0.9 VDD (rising) or 0.1 VDD (falling) in the access's window,
* and the enable starts at its first crossing of 0.1 VDD. The windows open before the inputs move.

* WRITE, CLK RISE AT 250 NS: row 0 and select 0 rise, row 15 and select 3 fall, WSEL rises, DL0 rises
meas tran clk_r1 when v(clk)=$&vh rise=1
meas tran wen_start when v(wen)=$&vl rise=1 from=200n to=500n
meas tran w_pl0 when v(xrow.pl0)=$&vhi rise=last from=200n to=500n
meas tran w_ph0 when v(xrow.ph0)=$&vhi rise=last from=200n to=500n
meas tran w_pl3 when v(xrow.pl3)=$&vl fall=last from=200n to=500n
meas tran w_ph3 when v(xrow.ph3)=$&vl fall=last from=200n to=500n
meas tran w_sel0 when v(xcol.sel0)=$&vhi rise=last from=200n to=500n
meas tran w_sel3 when v(xcol.sel3)=$&vl fall=last from=200n to=500n
meas tran w_dl when v(xcol.dl_n0)=$&vl fall=last from=200n to=500n
meas tran w_wsel when v(xphase.wsel)=$&vhi rise=last from=200n to=500n

* READ, CLK RISE AT 750 NS: row 15 and select 3 rise, row 0 and select 0 fall, RSEL rises, WSEL falls
meas tran clk_r2 when v(clk)=$&vh rise=2
meas tran ren_start when v(ren)=$&vl rise=1 from=700n to=1000n
meas tran rwl_rise when v(rwl15)=$&vh rise=1 from=700n to=1000n
meas tran r_pl3 when v(xrow.pl3)=$&vhi rise=last from=700n to=1000n
meas tran r_ph3 when v(xrow.ph3)=$&vhi rise=last from=700n to=1000n
meas tran r_pl0 when v(xrow.pl0)=$&vl fall=last from=700n to=1000n
meas tran r_ph0 when v(xrow.ph0)=$&vl fall=last from=700n to=1000n
meas tran r_sel3 when v(xcol.sel3)=$&vhi rise=last from=700n to=1000n
meas tran r_sel0 when v(xcol.sel0)=$&vl fall=last from=700n to=1000n
meas tran r_rsel when v(xphase.rsel)=$&vhi rise=last from=700n to=1000n
meas tran r_wsel when v(xphase.wsel)=$&vl fall=last from=700n to=1000n

* FIGURES
* ngspice has no two-argument min or max, so they are written with abs().
let w_a = (w_pl0 + w_ph0 + abs(w_pl0 - w_ph0))/2
let w_b = (w_pl3 + w_ph3 + abs(w_pl3 - w_ph3))/2
let w_c = (w_sel0 + w_sel3 + abs(w_sel0 - w_sel3))/2
let w_d = (w_dl + w_wsel + abs(w_dl - w_wsel))/2
let w_ab = (w_a + w_b + abs(w_a - w_b))/2
let w_cd = (w_c + w_d + abs(w_c - w_d))/2
let write_settled = (w_ab + w_cd + abs(w_ab - w_cd))/2
let r_a = (r_pl3 + r_ph3 + abs(r_pl3 - r_ph3))/2
let r_b = (r_pl0 + r_ph0 + abs(r_pl0 - r_ph0))/2
let r_c = (r_sel3 + r_sel0 + abs(r_sel3 - r_sel0))/2
let r_d = (r_rsel + r_wsel + abs(r_rsel - r_wsel))/2
let r_ab = (r_a + r_b + abs(r_a - r_b))/2
let r_cd = (r_c + r_d + abs(r_c - r_d))/2
let read_settled = (r_ab + r_cd + abs(r_ab - r_cd))/2
let write_lead_ns = (wen_start - write_settled)*1e9
let read_lead_ns = (ren_start - read_settled)*1e9
let lead_margin_ns = (write_lead_ns + read_lead_ns - abs(write_lead_ns - read_lead_ns))/2
let write_settled_after_clk_ns = (write_settled - clk_r1)*1e9
let read_settled_after_clk_ns = (read_settled - clk_r2)*1e9
let t_clk_to_wen_start_ns = (wen_start - clk_r1)*1e9
let t_clk_to_ren_start_ns = (ren_start - clk_r2)*1e9
let t_clk_to_rwl_ns = (rwl_rise - clk_r2)*1e9
echo "lead_margin_ns = $&lead_margin_ns"
echo "write_lead_ns = $&write_lead_ns"
echo "read_lead_ns = $&read_lead_ns"
echo "write_settled_after_clk_ns = $&write_settled_after_clk_ns"
echo "read_settled_after_clk_ns = $&read_settled_after_clk_ns"
echo "t_clk_to_wen_start_ns = $&t_clk_to_wen_start_ns"
echo "t_clk_to_ren_start_ns = $&t_clk_to_ren_start_ns"
echo "t_clk_to_rwl_ns = $&t_clk_to_rwl_ns"
.endc
.end
