* read_path: RWL to RD of one read column with its 16 cells, real row and column decoders, array as lumped loads, run by benches/read_path.py with the RBL and RWL wire of the extracted array
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* DECODER INPUTS THROUGH 20 KOHM
* Word 63 (row 15, select 3), so bit 3 is read from physical column 15. The address is latched before the run.
VHIGH HIGH_SRC 0 {vdd}
VLOW LOW_SRC 0 0
RRA0 HIGH_SRC RA0 20k
RRA1 HIGH_SRC RA1 20k
RRA2 HIGH_SRC RA2 20k
RRA3 HIGH_SRC RA3 20k
RCA0 HIGH_SRC CA0 20k
RCA1 HIGH_SRC CA1 20k
RWEN LOW_SRC WEN 20k
RWREL LOW_SRC WREL_N 20k
RDL0 LOW_SRC DL0 20k
RDL1 LOW_SRC DL1 20k
RDL2 LOW_SRC DL2 20k
RDL3 LOW_SRC DL3 20k
VREN REN_SRC 0 pwl(0 0 40n 0 50n {vdd})
RREN REN_SRC REN 20k
VPCH PCH_SRC 0 pwl(0 0 20n 0 30n {vdd})
RPCH PCH_SRC PCH_N 20k

* DECODERS
XROW RA0 RA1 RA2 RA3 WEN REN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD 0 smidgeram_row_decoder
XCOL CA0 CA1 DL0 DL1 DL2 DL3 WEN REN WREL_N HS0 HS1 HS2 HS3 RGND0 RGND1 RGND2 RGND3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VDDA 0 smidgeram_column_decoder

* COLUMN 15
XRC RBL PCH_N RD VDDA 0 smidgeram_read_column
XR0 BL15 BLB15 WL0 HS3 RWL0 RBL RGND3 VDDA 0 smidgeram_bitcell
XR1 BL15 BLB15 WL1 HS3 RWL1 RBL RGND3 VDDA 0 smidgeram_bitcell
XR2 BL15 BLB15 WL2 HS3 RWL2 RBL RGND3 VDDA 0 smidgeram_bitcell
XR3 BL15 BLB15 WL3 HS3 RWL3 RBL RGND3 VDDA 0 smidgeram_bitcell
XR4 BL15 BLB15 WL4 HS3 RWL4 RBL RGND3 VDDA 0 smidgeram_bitcell
XR5 BL15 BLB15 WL5 HS3 RWL5 RBL RGND3 VDDA 0 smidgeram_bitcell
XR6 BL15 BLB15 WL6 HS3 RWL6 RBL RGND3 VDDA 0 smidgeram_bitcell
XR7 BL15 BLB15 WL7 HS3 RWL7 RBL RGND3 VDDA 0 smidgeram_bitcell
XR8 BL15 BLB15 WL8 HS3 RWL8 RBL RGND3 VDDA 0 smidgeram_bitcell
XR9 BL15 BLB15 WL9 HS3 RWL9 RBL RGND3 VDDA 0 smidgeram_bitcell
XR10 BL15 BLB15 WL10 HS3 RWL10 RBL RGND3 VDDA 0 smidgeram_bitcell
XR11 BL15 BLB15 WL11 HS3 RWL11 RBL RGND3 VDDA 0 smidgeram_bitcell
XR12 BL15 BLB15 WL12 HS3 RWL12 RBL RGND3 VDDA 0 smidgeram_bitcell
XR13 BL15 BLB15 WL13 HS3 RWL13 RBL RGND3 VDDA 0 smidgeram_bitcell
XR14 BL15 BLB15 WL14 HS3 RWL14 RBL RGND3 VDDA 0 smidgeram_bitcell
XR15 BL15 BLB15 WL15 HS3 RWL15 RBL RGND3 VDDA 0 smidgeram_bitcell

* CELL STATES
* The read cell holds 1 and the other 15 hold 1 as well. Each of their N7 is then on and hangs its N8 drain
* on RBL, and that charge slows the read more than their off current speeds it (57 against 47 ns at slow_cold).
.ic v(xr0.q)={vdd} v(xr0.qb)=0
.ic v(xr1.q)={vdd} v(xr1.qb)=0
.ic v(xr2.q)={vdd} v(xr2.qb)=0
.ic v(xr3.q)={vdd} v(xr3.qb)=0
.ic v(xr4.q)={vdd} v(xr4.qb)=0
.ic v(xr5.q)={vdd} v(xr5.qb)=0
.ic v(xr6.q)={vdd} v(xr6.qb)=0
.ic v(xr7.q)={vdd} v(xr7.qb)=0
.ic v(xr8.q)={vdd} v(xr8.qb)=0
.ic v(xr9.q)={vdd} v(xr9.qb)=0
.ic v(xr10.q)={vdd} v(xr10.qb)=0
.ic v(xr11.q)={vdd} v(xr11.qb)=0
.ic v(xr12.q)={vdd} v(xr12.qb)=0
.ic v(xr13.q)={vdd} v(xr13.qb)=0
.ic v(xr14.q)={vdd} v(xr14.qb)=0
.ic v(xr15.q)={vdd} v(xr15.qb)=0

* OTHER BITS OF THE WORD
* Columns 3, 7 and 11 also read a 1 into RGND3, lumped as one stack, precharge and RBL. The other cells,
* keepers and inverters of those columns are left out, so their RBL falls early and RGND3 carries the most current.
XLWN7 RBL_WORD VDDA MR_WORD 0 sg13_lv_nmos w=2.4u l=0.13u ng=3 $ 3 N7 with Q high
XLWN8 MR_WORD RWL15 RGND3 0 sg13_lv_nmos w=2.4u l=0.13u ng=3 $ 3 N8 on RWL15
XLWPCH RBL_WORD PCH_N VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u ng=3 $ 3 precharge devices
CWRBLWORD RBL_WORD 0 38.4f

* ARRAY LOADS
* One kit device a line carries the gates or diffusions of its cells, with source and drain at a rail so
* that the gate sees its full channel. That overstates the load a little, which errs towards a late read.
XLRWL15 0 RWL15 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=12 $ 12 N8 gates of selects 0 to 2
XLRGND3 RGND3 0 RGND3 0 sg13_lv_nmos w=17.6u l=0.13u ng=11 $ 45 N8 sources of columns 3, 7 and 11
XLPCH VDDA PCH_N VDDA VDDA sg13_lv_pmos w=3.6u l=0.13u ng=12 $ 12 precharge gates of selects 0 to 2
XLRDN 0 RD 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 $ merge NOR4 NMOS
XLRDP VDD RD VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ merge NOR4 PMOS
XLRENN 0 REN 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=4 $ enables of the 4 output latches
XLRENP VDD REN VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=4 $ enables of the 4 output latches

* WIRE, AS IN THE MACRO AND ARRAY
* RBL and RWL15 from the extracted array, RBL with its coupling to the RGND line beside it
CWRBL RBL 0 {rbl_wire}
CCRBL RBL RGND3 {rbl_ground_coupling}
CWRWL15 RWL15 0 {rwl_wire}
CWRGND3 RGND3 0 59.2f
CWPCH PCH_N 0 9f
CWREN REN 0 12f
CWRD RD 0 3f

.control
set num_threads=1
save v(vdd) v(rwl15) v(rd) v(xr0.q) v(xr0.qb) v(xr1.q) v(xr1.qb) v(xr2.q) v(xr2.qb) v(xr3.q) v(xr3.qb)
+ v(xr4.q) v(xr4.qb) v(xr5.q) v(xr5.qb) v(xr6.q) v(xr6.qb) v(xr7.q) v(xr7.qb) v(xr8.q) v(xr8.qb) v(xr9.q)
+ v(xr9.qb) v(xr10.q) v(xr10.qb) v(xr11.q) v(xr11.qb) v(xr12.q) v(xr12.qb) v(xr13.q) v(xr13.qb) v(xr14.q)
+ v(xr14.qb) v(xr15.q) v(xr15.qb)
tran 0.1n 250n 0 2n
write read_path.raw v(rwl15) v(rd)
let supply = v(vdd)[0]
let vh = 0.5*supply

* PRELOADS
* Every storage node is checked over the whole run, read included. RBL couples into Q by a few tens of mV
* as it falls, so a node counts as lost only beyond a quarter of VDD.
let q_low = vector(16)
let qb_high = vector(16)
let q_low[0] = vecmin(v(xr0.q))
let qb_high[0] = vecmax(v(xr0.qb))
let q_low[1] = vecmin(v(xr1.q))
let qb_high[1] = vecmax(v(xr1.qb))
let q_low[2] = vecmin(v(xr2.q))
let qb_high[2] = vecmax(v(xr2.qb))
let q_low[3] = vecmin(v(xr3.q))
let qb_high[3] = vecmax(v(xr3.qb))
let q_low[4] = vecmin(v(xr4.q))
let qb_high[4] = vecmax(v(xr4.qb))
let q_low[5] = vecmin(v(xr5.q))
let qb_high[5] = vecmax(v(xr5.qb))
let q_low[6] = vecmin(v(xr6.q))
let qb_high[6] = vecmax(v(xr6.qb))
let q_low[7] = vecmin(v(xr7.q))
let qb_high[7] = vecmax(v(xr7.qb))
let q_low[8] = vecmin(v(xr8.q))
let qb_high[8] = vecmax(v(xr8.qb))
let q_low[9] = vecmin(v(xr9.q))
let qb_high[9] = vecmax(v(xr9.qb))
let q_low[10] = vecmin(v(xr10.q))
let qb_high[10] = vecmax(v(xr10.qb))
let q_low[11] = vecmin(v(xr11.q))
let qb_high[11] = vecmax(v(xr11.qb))
let q_low[12] = vecmin(v(xr12.q))
let qb_high[12] = vecmax(v(xr12.qb))
let q_low[13] = vecmin(v(xr13.q))
let qb_high[13] = vecmax(v(xr13.qb))
let q_low[14] = vecmin(v(xr14.q))
let qb_high[14] = vecmax(v(xr14.qb))
let q_low[15] = vecmin(v(xr15.q))
let qb_high[15] = vecmax(v(xr15.qb))
let q_held = vecmin(q_low) / supply
let qb_held = vecmax(qb_high) / supply
if q_held < 0.75 | qb_held > 0.25
  echo "error: a storage node did not take or hold its preload"
  quit 1
end

* RWL TO RD
let t_rwl = 0
let t_rd = 0
meas tran t_rwl when v(rwl15)=$&vh rise=1
meas tran t_rd when v(rd)=$&vh rise=last
if t_rwl <= 0
  echo "error: RWL15 did not rise"
  quit 1
end
if t_rd <= t_rwl
  echo "error: RD did not rise after RWL15 within the run"
  quit 1
end
let rwl_to_rd_ns = (t_rd - t_rwl)*1e9
echo "rwl_to_rd_ns = $&rwl_to_rd_ns"
.endc
.end
