* SmidgeRAM static latch, transparent while EN is high
.subckt smidgeram_latch D EN Q VDD VSS

* ENABLE COMPLEMENT
XPE EN_N EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ minimum inverter, 2x the NMOS
XNE EN_N EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width

* INPUT STAGE
XP1 DM_P D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ clocked inverter, 2-stack sets about 1 fF in 3 ns at ss
XP2 X EN_N DM_P VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ second device of the stack
XN2 X EN DM_N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width, NMOS twice as strong per micron
XN1 DM_N D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width

* HOLD FEEDBACK
* Clocked, so the input stage never fights it and it can stay at minimum size.
XP3 FM_P Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum width
XP4 X EN FM_P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum width
XN4 X EN_N FM_N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XN3 FM_N Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width

* OUTPUT
XPQ Q X VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ about 6 fF of decoder inputs and wire in 3 ns at ss
XNQ Q X VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 $ half the PMOS for a balanced edge
.ends
