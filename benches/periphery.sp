* periphery: pins, input latches, phase generator and decoders through a write and a read, array as lumped loads
.include spice/smidgeram_io.spice

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* PINS THROUGH 20 KOHM
* Cycle 0 writes 1111 to row 0, select 0, from the operating point; cycle 1 reads row 15, select 3. Inputs
* change at the CLK fall.
VCLK CLK_SRC 0 pulse(0 {vdd} 245n 10n 10n 240n 500n)
RCLK CLK_SRC CLK 20k
VCE CE_SRC 0 pwl(0 {vdd} 1000n {vdd} 1010n 0)
RCE CE_SRC CE 20k
VWE WE_SRC 0 pwl(0 {vdd} 500n {vdd} 510n 0)
RWE WE_SRC WE 20k
VADDR ADDR_SRC 0 pwl(0 0 500n 0 510n {vdd} 1000n {vdd} 1010n 0)
RA0 ADDR_SRC A0 20k
RA1 ADDR_SRC A1 20k
RA2 ADDR_SRC A2 20k
RA3 ADDR_SRC A3 20k
RA4 ADDR_SRC A4 20k
RA5 ADDR_SRC A5 20k
VDATA DATA_SRC 0 {vdd}
RD0 DATA_SRC D0 20k
RD1 DATA_SRC D1 20k
RD2 DATA_SRC D2 20k
RD3 DATA_SRC D3 20k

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
save v(vdd) v(clk) v(wl0) v(hs0) v(rwl15) v(rgnd3) v(wen) v(ren) v(wrel_n) v(pch_n) v(latch_open)
tran 1n 1500n 0 2n
let vh = 0.5*v(vdd)[0]
let vl = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]

* The windows open where the clock's falling ramp starts, before which no line can move, so that a line that
* comes to rest just after the clock's half-supply point is still inside them (phase_order.sp).

* WRITE, CLK FALL AT 500 NS
meas tran clk_r1 when v(clk)=$&vh rise=1
meas tran clk_f1 when v(clk)=$&vh fall=1
meas tran wen_r when v(wen)=$&vh rise=1
meas tran wl_rest when v(wl0)=$&vl fall=last from=495n to=750n
meas tran hs_rest when v(hs0)=$&vl fall=last from=495n to=750n
meas tran wrel_move when v(wrel_n)=$&vhi fall=1 from=495n
meas tran pch_move1 when v(pch_n)=$&vhi fall=1 from=495n
meas tran open_move1 when v(latch_open)=$&vl rise=1 from=495n
meas tran open_close1 when v(latch_open)=$&vh fall=1 from=200n

* READ, CLK FALL AT 1000 NS
meas tran clk_r2 when v(clk)=$&vh rise=2
meas tran clk_f2 when v(clk)=$&vh fall=2
meas tran ren_r when v(ren)=$&vh rise=1
meas tran rwl_rest when v(rwl15)=$&vl fall=last from=995n to=1250n
meas tran rgnd_rest when v(rgnd3)=$&vhi rise=last from=995n to=1250n
meas tran pch_move2 when v(pch_n)=$&vhi fall=1 from=995n
meas tran open_move2 when v(latch_open)=$&vl rise=1 from=995n

* FIGURES
* ngspice has no two-argument min or max, so they are written with abs().
let write_rest = (wl_rest + hs_rest + abs(wl_rest - hs_rest))/2
let write_move_a = (wrel_move + pch_move1 - abs(wrel_move - pch_move1))/2
let write_move = (write_move_a + open_move1 - abs(write_move_a - open_move1))/2
let read_rest = (rwl_rest + rgnd_rest + abs(rwl_rest - rgnd_rest))/2
let read_move = (pch_move2 + open_move2 - abs(pch_move2 - open_move2))/2
let write_order_ns = (write_move - write_rest)*1e9
let read_order_ns = (read_move - read_rest)*1e9
let order_margin_ns = (write_order_ns + read_order_ns - abs(write_order_ns - read_order_ns))/2
let t_clk_to_wen_ns = (wen_r - clk_r1)*1e9
let t_clk_to_ren_ns = (ren_r - clk_r2)*1e9
let t_fall_to_write_rest_ns = (write_rest - clk_f1)*1e9
let t_fall_to_read_rest_ns = (read_rest - clk_f2)*1e9
let t_fall_to_release_ns = (write_move - clk_f1)*1e9
let latch_close_ns = (open_close1 - clk_r1)*1e9
echo "order_margin_ns = $&order_margin_ns"
echo "write_order_ns = $&write_order_ns"
echo "read_order_ns = $&read_order_ns"
echo "t_clk_to_wen_ns = $&t_clk_to_wen_ns"
echo "t_clk_to_ren_ns = $&t_clk_to_ren_ns"
echo "t_fall_to_write_rest_ns = $&t_fall_to_write_rest_ns"
echo "t_fall_to_read_rest_ns = $&t_fall_to_read_rest_ns"
echo "t_fall_to_release_ns = $&t_fall_to_release_ns"
echo "latch_close_ns = $&latch_close_ns"
.endc
.end
