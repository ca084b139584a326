* SmidgeRAM input latch, transparent while EN is high
.subckt smidgeram_input_latch D EN Q VDD VSS

* ENABLE COMPLEMENT
* At minimum width it drove three times its own gate, and ngspice stopped a corner run with the timestep too
* small at this node of the CE latch as the latches closed (design notes, Read from the clock).
XPE EN_N EN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 $ turns the 1.2 um stack device off with the NMOS as the latch closes
XNE EN_N EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ half the PMOS for a balanced edge

* INPUT STAGE
* At minimum width, mismatch tripled the latch delay at ss, and the decoders behind it settled after REN
* rose. At 4x the pin sees about 3 fF of gate beside its 5 fF of wire.
XP1 DM_P D VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 $ clocked inverter, 2-stack at 4x minimum against mismatch
XP2 X EN_N DM_P VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 $ second device of the stack
XN2 X EN DM_N VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 4x minimum
XN1 DM_N D VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 $ 4x minimum

* HOLD FEEDBACK
* Clocked, so the input stage never fights it and it can stay at minimum size.
XP3 FM_P Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum width
XP4 X EN FM_P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum width
XN4 X EN_N FM_N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XN3 FM_N Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width

* OUTPUT
XPQ Q X VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ about 8 fF of decoder inputs in 3 ns at ss, 2x against mismatch
XNQ Q X VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 $ half the PMOS for a balanced edge
.ends
