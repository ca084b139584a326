* SmidgeRAM phase generator
.subckt smidgeram_phase_generator CLK CE_L WE_L LATCH_OPEN PCH_N WEN REN WREL_N VDD VSS

* CLOCK BUFFERS
* The pin sees only a small inverter. With the 1.6 um clock inverter on the pin, the soft clock node
* behind the 20 kohm source stopped ngspice with the timestep too small whenever the latches opened.
XPI1 clk_n CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ minimum inverter, 0.5 fF of gate on the pin
XNI1 clk_n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XPI2 clk_in clk_n VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ drives the 2.4 um clock inverter, about 3 fF, in 2 ns at ss
XNI2 clk_in clk_n VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ half the PMOS for a balanced edge
XPC1 ckb clk_in VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1 $ drives 6 fF (both enable drivers and two inverters) in 1 ns at ss
XNC1 ckb clk_in VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 $ half the PMOS, trips near VDD/2 on the slow pin edge
XPC2 ck ckb VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 $ drives 5 logic inputs, about 4 fF, in 1 ns at ss
XNC2 ck ckb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 $ half the PMOS for a balanced edge
XPC3 ckd ckb VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ drives the stage 1 gates, about 1 fF, in 1 ns at ss
XNC3 ckd ckb VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 $ half the PMOS for a balanced edge

* DELAY LINE
* Stage 1 delays the clock rise (enable chain) and stage 2 the clock fall (release chain). Each is slowed by a
* long NMOS with its gate at VDD, in series at the output. We avoided stacks of minimum devices because they
* sped up 12x from slow_cold to typical against 7x for the row decoder, while a long device, with its low
* threshold, moves less than the decoder. The delays are set at slow_cold and gain margin at other corners.
XPD1 dly1 ckd VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ recharges about 7 fF of starved channel in 2 ns at ss, 2x against mismatch
XND1 dm1 ckd VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ switch, 2x minimum against mismatch
XNS1 dly1 VDD dm1 VSS sg13_lv_nmos w=0.15u l=6u ng=1 $ about 0.35 uA at ss into 7 fF of its own channel, 10 ns of the enable delay
XPD2 dly2 dly1 VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1 $ 2x stage 1, trips early on the slow stage 1 fall
XND2 dm2 dly1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ switch, 2x minimum against mismatch
* The release stage needs about 16 um of channel, and the kit's devices stop at 10 um, so two 8 um devices are
* placed in series. One 8 um device left the word lines and HS at rest only 0.8 ns before the release at fast_hot.
XNS2A dly2 VDD ns2 VSS sg13_lv_nmos w=0.15u l=8u ng=1 $ upper half, body effect slows it more at fast corners, 11 ns of margin at fast_hot, 0.65 V
XNS2B ns2 VDD dm2 VSS sg13_lv_nmos w=0.15u l=8u ng=1 $ lower half, about 45 ns of the release delay at ss with the upper half
XPD3 dly3 dly2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 $ 4x the NMOS, trips high on the slow stage 2 fall
XND3 dly3 dly2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ 2x minimum against mismatch
XPD4 dly dly3 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ drives 6 logic inputs, about 5 fF, 2x against mismatch
XND4 dly dly3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ half the PMOS for a balanced edge

* CYCLE SELECT
* At minimum width a mismatched NOR2 settled WSEL 85 ns after the clock, so the whole select is 4x minimum.
XPS1 ce_n CE_L VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 $ 4x minimum inverter against mismatch
XNS3 ce_n CE_L VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 4x minimum
XPS2 we_n WE_L VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 $ 4x minimum inverter against mismatch
XNS4 we_n WE_L VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 4x minimum
XPS3 wsel_m ce_n VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 $ NOR2, 2-stack at 4x minimum
XPS4 wsel we_n wsel_m VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 $ second device of the stack
XNS5 wsel ce_n VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 4x minimum
XNS6 wsel we_n VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 4x minimum
XPS5 rsel_m ce_n VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 $ NOR2, 2-stack at 4x minimum
XPS6 rsel WE_L rsel_m VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 $ second device of the stack
XNS7 rsel ce_n VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 4x minimum
XNS8 rsel WE_L VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 4x minimum
* rsel_n gates the REN stack. At minimum width one mismatched sample at ss took 100 ns to fall.
XPS7 rsel_n rsel VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 $ 4x minimum inverter against mismatch
XNS9 rsel_n rsel VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 4x minimum

* WRITE ENABLE
* The inverted clock pulls WEN and REN down directly, so they drop on the clock fall and not after the delay line.
XPW1 wen_n ck VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ NAND3 pull-up, one 1.3 um driver gate
XPW2 wen_n dly VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ NAND3 pull-up
XPW3 wen_n wsel VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ NAND3 pull-up
XNW1 wen_n dly wen_s1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ 3-stack at 2x minimum, last arriving input next to the output
XNW2 wen_s1 ck wen_s2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ 3-stack at 2x minimum
XNW3 wen_s2 wsel VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ 3-stack at 2x minimum
XPW4 wen_m ckb VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ NOR2 stack with the inverted clock, 32 fF of decoder inputs and wire in 8 ns at ss
XPW5 WEN wen_n wen_m VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ second device of the stack
XNW4 WEN wen_n VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ backs up the clock path, not timed
XNW5 WEN ckb VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 $ drops WEN two stages after the clock pin, 32 fF in 4 ns at ss

* READ ENABLE
* REN rises one gate after the clock, without the enable delay line, so that RWL follows the CLK pin by about
* 45 ns at ss. The decoders settle on the latched inputs before the CLK rise, which lead_order holds.
XPR4 ren_m rsel_n VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1 $ NOR2 stack, 32 fF of decoder inputs, output latches and wire in 8 ns at ss
XPR5 REN ckb ren_m VDD sg13_lv_pmos w=2.00u l=0.13u ng=1 $ the clock, the last input to arrive, next to the output
XNR4 REN rsel_n VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ holds REN low in writes and idle cycles, not timed
XNR5 REN ckb VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 $ drops REN two stages after the clock pin, 32 fF in 4 ns at ss

* WRITE DRIVER RELEASE
XPL1 wrel_n_b wsel VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NAND2 pull-up, one 0.7 um driver gate
XPL2 wrel_n_b dly VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NAND2 pull-up
XNL1 wrel_n_b dly wrel_s VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ 2-stack at 2x minimum
XNL2 wrel_s wsel VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ 2-stack at 2x minimum
XPL3 WREL_N wrel_n_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ 8 fF of column decoder inputs and wire, 4 ns at ss
XNL3 WREL_N wrel_n_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 $ same load falls in 3 ns at ss

* PRECHARGE
XPA1 act_m ck VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ NOR2 of clock and delay line, 2-stack, 2 fF in 2 ns at ss
XPA2 act_n dly act_m VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ second device of the stack
XNA1 act_n ck VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XNA2 act_n dly VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XPP1 pch_m ce_n VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ NOR2 stack, 15 fF of precharge gates and wire rises in 10 ns at ss
XPP2 PCH_N act_n pch_m VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ second device of the stack
XNP1 PCH_N ce_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ only for idle cycles, not timed
XNP2 PCH_N act_n VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ precharge on, 15 fF in 5 ns at ss

* INPUT LATCH ENABLE
* LATCH_OPEN also waits for PCH_N and WREL_N to be seen low, so the latches open last at every corner. The
* senses, dly_b and the busy gate are twice their first width: at minimum, one mismatched sample at ss opened
* the latches 221 ns after a write's clock fall, after inputs arriving at the setup time.
XPO1 pch_lo PCH_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ weak pull-up against 4x NMOS, trips near 0.2 VDD
XNO1 pch_lo PCH_N VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 $ strong pull-down, holds the output low until PCH_N is down
XPO2 wrel_lo WREL_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ same skew as the PCH_N sense
XNO2 wrel_lo WREL_N VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 $ strong pull-down
XPO3 dly_b dly VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ 2x minimum inverter against mismatch
XNO3 dly_b dly VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ 2x minimum
XPO4 busy dly_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NAND3 pull-up, one NOR2 input
XPO5 busy pch_lo VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NAND3 pull-up
XPO6 busy wrel_lo VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ NAND3 pull-up
XNO4 busy pch_lo busy_s1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 3-stack at 4x minimum
XNO5 busy_s1 wrel_lo busy_s2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 3-stack at 4x minimum
XNO6 busy_s2 dly_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 3-stack at 4x minimum
XPO7 open_m busy VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ NOR2 stack, about 30 fF of latch enables and wire, rises last; at 1 um ngspice stopped checkerboard runs as the latches opened
XPO8 LATCH_OPEN ck open_m VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ second device of the stack
XNO7 LATCH_OPEN ck VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 $ closes the latches, 30 fF in 4 ns at ss
XNO8 LATCH_OPEN busy VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ only falls after the clock, not timed
.ends
