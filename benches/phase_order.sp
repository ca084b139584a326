* phase_order: phase generator and decoders through a write and a read, latched inputs driven, array as lumped loads

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* CLOCK THROUGH 20 KOHM
* The run starts from the operating point with CLK high in the write cycle, because only the falling edges are
* timed and every node is static by then. Falls at 20 ns (write) and 520 ns (read), rise at 270 ns.
VCLK CLK_SRC 0 pwl(0 {vdd} 15n {vdd} 25n 0 265n 0 275n {vdd} 515n {vdd} 525n 0)
RCLK CLK_SRC CLK 20k

* LATCHED INPUTS THROUGH 20 KOHM
* Write 1111 to row 0, select 0, then read row 15, select 3. The inputs move 130 ns after the write's CLK fall,
* later than the latches open at any corner (116 ns at slow_cold, 0.55 V) and well before the read's rise.
VWE WE_SRC 0 pwl(0 {vdd} 150n {vdd} 160n 0)
VADDR ADDR_SRC 0 pwl(0 0 150n 0 160n {vdd})
RCE VDD CE_L 20k
RWE WE_SRC WE_L 20k
RRA0 ADDR_SRC RA0 20k
RRA1 ADDR_SRC RA1 20k
RRA2 ADDR_SRC RA2 20k
RRA3 ADDR_SRC RA3 20k
RCA0 ADDR_SRC CA0 20k
RCA1 ADDR_SRC CA1 20k
RDL0 VDD DL0 20k
RDL1 VDD DL1 20k
RDL2 VDD DL2 20k
RDL3 VDD DL3 20k

* PHASES AND DECODERS
XPHASE CLK CE_L WE_L LATCH_OPEN PCH_N WEN REN WREL_N VDD 0 smidgeram_phase_generator
XROW RA0 RA1 RA2 RA3 WEN REN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD 0 smidgeram_row_decoder
XCOL CA0 CA1 DL0 DL1 DL2 DL3 WEN REN WREL_N HS0 HS1 HS2 HS3 RGND0 RGND1 RGND2 RGND3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VDDA 0 smidgeram_column_decoder

* LATCH ENABLE LOADS
* The input and output latches are left out, so their enable gates hang on LATCH_OPEN (12 latches) and REN (4).
XLOPENN 0 LATCH_OPEN 0 0 sg13_lv_nmos w=10.8u l=0.13u ng=12 $ 0.9 um of NMOS gate an input latch
XLOPENP VDD LATCH_OPEN VDD VDD sg13_lv_pmos w=9.0u l=0.13u ng=12 $ 0.75 um of PMOS gate an input latch
XLRENN 0 REN 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=4
XLRENP VDD REN VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=4

* PERIPHERY WIRE, AS IN THE MACRO
CWPINCLK CLK 0 5f
CWPCH PCH_N 0 9f
CWWEN WEN 0 12f
CWREN REN 0 12f
CWWREL WREL_N 0 6f
CWLATCH LATCH_OPEN 0 10f

* ARRAY LOADS ON THE TIMED LINES
* Lumped as in periphery.sp, one kit device a line with source and drain at VSS.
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
save v(vdd) v(wl0) v(hs0) v(rwl15) v(rgnd3) v(wrel_n) v(pch_n) v(latch_open)
tran 1n 720n 0 10n
let vl = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]

* The windows open where the clock's falling ramp starts, before which no line can move. With REN one gate
* after the clock, RWL15 at fast_hot, 0.65 V came to rest 3 ns after 520 ns, and fall=last from 520 ns then
* failed out of interval.

* WRITE, CLK FALL AT 20 NS
meas tran wl_rest when v(wl0)=$&vl fall=last from=15n to=270n
meas tran hs_rest when v(hs0)=$&vl fall=last from=15n to=270n
meas tran wrel_move when v(wrel_n)=$&vhi fall=1 from=15n to=270n
meas tran pch_move1 when v(pch_n)=$&vhi fall=1 from=15n to=270n
meas tran open_move1 when v(latch_open)=$&vl rise=1 from=15n to=270n

* READ, CLK FALL AT 520 NS
meas tran rwl_rest when v(rwl15)=$&vl fall=last from=515n to=720n
meas tran rgnd_rest when v(rgnd3)=$&vhi rise=last from=515n to=720n
meas tran pch_move2 when v(pch_n)=$&vhi fall=1 from=515n to=720n
meas tran open_move2 when v(latch_open)=$&vl rise=1 from=515n to=720n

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
let t_open_write_ns = (open_move1 - 20n)*1e9
let t_open_read_ns = (open_move2 - 520n)*1e9
if open_move1 > 150n
  echo "error: the latched inputs moved before the latches opened"
  quit 1
end
echo "order_margin_ns = $&order_margin_ns"
echo "write_order_ns = $&write_order_ns"
echo "read_order_ns = $&read_order_ns"
echo "t_open_write_ns = $&t_open_write_ns"
echo "t_open_read_ns = $&t_open_read_ns"
.endc
.end
