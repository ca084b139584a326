* SmidgeRAM read column
.subckt smidgeram_read_column RBL PCH_N RD VDDA VSS

* PRECHARGE
XP1 RBL PCH_N VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u ng=1 $ 0.6 uA at ss restores 55 fF of RBL in about 50 ns

* KEEPER
* The current is set by a long device held on, so that RD sees only the small switch gate.
XP2 RBL RD KM VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum switch, adds little to the long device
XP3 KM VSS VDDA VDDA sg13_lv_pmos w=0.15u l=5u ng=1 $ 21 nA at ss and 88 nA at sf, under 0.07 of the 0.73 and 1.4 uA read, and 18x the leakage of 15 cells at fs_hot

* SKEWED INVERTER
XP4 RD RBL VDDA VDDA sg13_lv_pmos w=0.80u l=0.13u ng=1 $ against the NMOS stack puts the DC trip at 0.51 to 0.66 VDD over the corners
XN1 RD RBL MN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked at minimum size to weaken the pull-down
XN2 MN RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ second device of the stack
.ends
