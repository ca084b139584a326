* standby_blocks: array, read column and column decoder idle as in standby, typed out by benches/gen_macro_benches.py; edit the script, not this deck
* no include of the array: the configuration supplies it, extracted from its layout

* SUPPLIES AND IDLE LEVELS
VDDA VDDA 0 {vdd}
VBL BL_IDLE 0 {vdd}
VRGND RGND_IDLE 0 {vdd}
VOFF OFF 0 0
VCOLUMN COLUMN_SUPPLY 0 {vdd}
VDD VDD 0 {vdd}
VDRIVER DRIVER_SUPPLY 0 {vdd}
VDBL DRIVER_BL 0 {vdd}
VDRGND DRIVER_RGND 0 {vdd}

* ARRAY
XA BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE BL_IDLE OFF OFF OFF OFF OFF OFF OFF OFF
+ OFF OFF OFF OFF OFF OFF OFF OFF RGND_IDLE RGND_IDLE RGND_IDLE RGND_IDLE RGND_IDLE RGND_IDLE RGND_IDLE RGND_IDLE RGND_IDLE RGND_IDLE RGND_IDLE RGND_IDLE RGND_IDLE RGND_IDLE RGND_IDLE RGND_IDLE OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF
+ OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7
+ RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 OFF VDDA 0
+ smidgeram_array

* ONE READ COLUMN WITHOUT CELLS
XRC RBL_ALONE OFF RD_ALONE COLUMN_SUPPLY 0 smidgeram_read_column

* COLUMN DECODER
XCOL OFF OFF OFF OFF OFF OFF OFF OFF OFF HS_IDLE0 HS_IDLE1 HS_IDLE2 HS_IDLE3 DRIVER_RGND DRIVER_RGND DRIVER_RGND DRIVER_RGND DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL
+ DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL DRIVER_BL VDD DRIVER_SUPPLY 0
+ smidgeram_column_decoder

.ic v(xa.xr0c0.q)={vdd*(0)}
.ic v(xa.xr0c1.q)={vdd*(1)}
.ic v(xa.xr0c2.q)={vdd*(0)}
.ic v(xa.xr0c3.q)={vdd*(1)}
.ic v(xa.xr0c4.q)={vdd*(0)}
.ic v(xa.xr0c5.q)={vdd*(1)}
.ic v(xa.xr0c6.q)={vdd*(0)}
.ic v(xa.xr0c7.q)={vdd*(1)}
.ic v(xa.xr0c8.q)={vdd*(0)}
.ic v(xa.xr0c9.q)={vdd*(1)}
.ic v(xa.xr0c10.q)={vdd*(0)}
.ic v(xa.xr0c11.q)={vdd*(1)}
.ic v(xa.xr0c12.q)={vdd*(0)}
.ic v(xa.xr0c13.q)={vdd*(1)}
.ic v(xa.xr0c14.q)={vdd*(0)}
.ic v(xa.xr0c15.q)={vdd*(1)}
.ic v(xa.xr1c0.q)={vdd*(1)}
.ic v(xa.xr1c1.q)={vdd*(0)}
.ic v(xa.xr1c2.q)={vdd*(1)}
.ic v(xa.xr1c3.q)={vdd*(0)}
.ic v(xa.xr1c4.q)={vdd*(1)}
.ic v(xa.xr1c5.q)={vdd*(0)}
.ic v(xa.xr1c6.q)={vdd*(1)}
.ic v(xa.xr1c7.q)={vdd*(0)}
.ic v(xa.xr1c8.q)={vdd*(1)}
.ic v(xa.xr1c9.q)={vdd*(0)}
.ic v(xa.xr1c10.q)={vdd*(1)}
.ic v(xa.xr1c11.q)={vdd*(0)}
.ic v(xa.xr1c12.q)={vdd*(1)}
.ic v(xa.xr1c13.q)={vdd*(0)}
.ic v(xa.xr1c14.q)={vdd*(1)}
.ic v(xa.xr1c15.q)={vdd*(0)}
.ic v(xa.xr2c0.q)={vdd*(0)}
.ic v(xa.xr2c1.q)={vdd*(1)}
.ic v(xa.xr2c2.q)={vdd*(0)}
.ic v(xa.xr2c3.q)={vdd*(1)}
.ic v(xa.xr2c4.q)={vdd*(0)}
.ic v(xa.xr2c5.q)={vdd*(1)}
.ic v(xa.xr2c6.q)={vdd*(0)}
.ic v(xa.xr2c7.q)={vdd*(1)}
.ic v(xa.xr2c8.q)={vdd*(0)}
.ic v(xa.xr2c9.q)={vdd*(1)}
.ic v(xa.xr2c10.q)={vdd*(0)}
.ic v(xa.xr2c11.q)={vdd*(1)}
.ic v(xa.xr2c12.q)={vdd*(0)}
.ic v(xa.xr2c13.q)={vdd*(1)}
.ic v(xa.xr2c14.q)={vdd*(0)}
.ic v(xa.xr2c15.q)={vdd*(1)}
.ic v(xa.xr3c0.q)={vdd*(1)}
.ic v(xa.xr3c1.q)={vdd*(0)}
.ic v(xa.xr3c2.q)={vdd*(1)}
.ic v(xa.xr3c3.q)={vdd*(0)}
.ic v(xa.xr3c4.q)={vdd*(1)}
.ic v(xa.xr3c5.q)={vdd*(0)}
.ic v(xa.xr3c6.q)={vdd*(1)}
.ic v(xa.xr3c7.q)={vdd*(0)}
.ic v(xa.xr3c8.q)={vdd*(1)}
.ic v(xa.xr3c9.q)={vdd*(0)}
.ic v(xa.xr3c10.q)={vdd*(1)}
.ic v(xa.xr3c11.q)={vdd*(0)}
.ic v(xa.xr3c12.q)={vdd*(1)}
.ic v(xa.xr3c13.q)={vdd*(0)}
.ic v(xa.xr3c14.q)={vdd*(1)}
.ic v(xa.xr3c15.q)={vdd*(0)}
.ic v(xa.xr4c0.q)={vdd*(0)}
.ic v(xa.xr4c1.q)={vdd*(1)}
.ic v(xa.xr4c2.q)={vdd*(0)}
.ic v(xa.xr4c3.q)={vdd*(1)}
.ic v(xa.xr4c4.q)={vdd*(0)}
.ic v(xa.xr4c5.q)={vdd*(1)}
.ic v(xa.xr4c6.q)={vdd*(0)}
.ic v(xa.xr4c7.q)={vdd*(1)}
.ic v(xa.xr4c8.q)={vdd*(0)}
.ic v(xa.xr4c9.q)={vdd*(1)}
.ic v(xa.xr4c10.q)={vdd*(0)}
.ic v(xa.xr4c11.q)={vdd*(1)}
.ic v(xa.xr4c12.q)={vdd*(0)}
.ic v(xa.xr4c13.q)={vdd*(1)}
.ic v(xa.xr4c14.q)={vdd*(0)}
.ic v(xa.xr4c15.q)={vdd*(1)}
.ic v(xa.xr5c0.q)={vdd*(1)}
.ic v(xa.xr5c1.q)={vdd*(0)}
.ic v(xa.xr5c2.q)={vdd*(1)}
.ic v(xa.xr5c3.q)={vdd*(0)}
.ic v(xa.xr5c4.q)={vdd*(1)}
.ic v(xa.xr5c5.q)={vdd*(0)}
.ic v(xa.xr5c6.q)={vdd*(1)}
.ic v(xa.xr5c7.q)={vdd*(0)}
.ic v(xa.xr5c8.q)={vdd*(1)}
.ic v(xa.xr5c9.q)={vdd*(0)}
.ic v(xa.xr5c10.q)={vdd*(1)}
.ic v(xa.xr5c11.q)={vdd*(0)}
.ic v(xa.xr5c12.q)={vdd*(1)}
.ic v(xa.xr5c13.q)={vdd*(0)}
.ic v(xa.xr5c14.q)={vdd*(1)}
.ic v(xa.xr5c15.q)={vdd*(0)}
.ic v(xa.xr6c0.q)={vdd*(0)}
.ic v(xa.xr6c1.q)={vdd*(1)}
.ic v(xa.xr6c2.q)={vdd*(0)}
.ic v(xa.xr6c3.q)={vdd*(1)}
.ic v(xa.xr6c4.q)={vdd*(0)}
.ic v(xa.xr6c5.q)={vdd*(1)}
.ic v(xa.xr6c6.q)={vdd*(0)}
.ic v(xa.xr6c7.q)={vdd*(1)}
.ic v(xa.xr6c8.q)={vdd*(0)}
.ic v(xa.xr6c9.q)={vdd*(1)}
.ic v(xa.xr6c10.q)={vdd*(0)}
.ic v(xa.xr6c11.q)={vdd*(1)}
.ic v(xa.xr6c12.q)={vdd*(0)}
.ic v(xa.xr6c13.q)={vdd*(1)}
.ic v(xa.xr6c14.q)={vdd*(0)}
.ic v(xa.xr6c15.q)={vdd*(1)}
.ic v(xa.xr7c0.q)={vdd*(1)}
.ic v(xa.xr7c1.q)={vdd*(0)}
.ic v(xa.xr7c2.q)={vdd*(1)}
.ic v(xa.xr7c3.q)={vdd*(0)}
.ic v(xa.xr7c4.q)={vdd*(1)}
.ic v(xa.xr7c5.q)={vdd*(0)}
.ic v(xa.xr7c6.q)={vdd*(1)}
.ic v(xa.xr7c7.q)={vdd*(0)}
.ic v(xa.xr7c8.q)={vdd*(1)}
.ic v(xa.xr7c9.q)={vdd*(0)}
.ic v(xa.xr7c10.q)={vdd*(1)}
.ic v(xa.xr7c11.q)={vdd*(0)}
.ic v(xa.xr7c12.q)={vdd*(1)}
.ic v(xa.xr7c13.q)={vdd*(0)}
.ic v(xa.xr7c14.q)={vdd*(1)}
.ic v(xa.xr7c15.q)={vdd*(0)}
.ic v(xa.xr8c0.q)={vdd*(0)}
.ic v(xa.xr8c1.q)={vdd*(1)}
.ic v(xa.xr8c2.q)={vdd*(0)}
.ic v(xa.xr8c3.q)={vdd*(1)}
.ic v(xa.xr8c4.q)={vdd*(0)}
.ic v(xa.xr8c5.q)={vdd*(1)}
.ic v(xa.xr8c6.q)={vdd*(0)}
.ic v(xa.xr8c7.q)={vdd*(1)}
.ic v(xa.xr8c8.q)={vdd*(0)}
.ic v(xa.xr8c9.q)={vdd*(1)}
.ic v(xa.xr8c10.q)={vdd*(0)}
.ic v(xa.xr8c11.q)={vdd*(1)}
.ic v(xa.xr8c12.q)={vdd*(0)}
.ic v(xa.xr8c13.q)={vdd*(1)}
.ic v(xa.xr8c14.q)={vdd*(0)}
.ic v(xa.xr8c15.q)={vdd*(1)}
.ic v(xa.xr9c0.q)={vdd*(1)}
.ic v(xa.xr9c1.q)={vdd*(0)}
.ic v(xa.xr9c2.q)={vdd*(1)}
.ic v(xa.xr9c3.q)={vdd*(0)}
.ic v(xa.xr9c4.q)={vdd*(1)}
.ic v(xa.xr9c5.q)={vdd*(0)}
.ic v(xa.xr9c6.q)={vdd*(1)}
.ic v(xa.xr9c7.q)={vdd*(0)}
.ic v(xa.xr9c8.q)={vdd*(1)}
.ic v(xa.xr9c9.q)={vdd*(0)}
.ic v(xa.xr9c10.q)={vdd*(1)}
.ic v(xa.xr9c11.q)={vdd*(0)}
.ic v(xa.xr9c12.q)={vdd*(1)}
.ic v(xa.xr9c13.q)={vdd*(0)}
.ic v(xa.xr9c14.q)={vdd*(1)}
.ic v(xa.xr9c15.q)={vdd*(0)}
.ic v(xa.xr10c0.q)={vdd*(0)}
.ic v(xa.xr10c1.q)={vdd*(1)}
.ic v(xa.xr10c2.q)={vdd*(0)}
.ic v(xa.xr10c3.q)={vdd*(1)}
.ic v(xa.xr10c4.q)={vdd*(0)}
.ic v(xa.xr10c5.q)={vdd*(1)}
.ic v(xa.xr10c6.q)={vdd*(0)}
.ic v(xa.xr10c7.q)={vdd*(1)}
.ic v(xa.xr10c8.q)={vdd*(0)}
.ic v(xa.xr10c9.q)={vdd*(1)}
.ic v(xa.xr10c10.q)={vdd*(0)}
.ic v(xa.xr10c11.q)={vdd*(1)}
.ic v(xa.xr10c12.q)={vdd*(0)}
.ic v(xa.xr10c13.q)={vdd*(1)}
.ic v(xa.xr10c14.q)={vdd*(0)}
.ic v(xa.xr10c15.q)={vdd*(1)}
.ic v(xa.xr11c0.q)={vdd*(1)}
.ic v(xa.xr11c1.q)={vdd*(0)}
.ic v(xa.xr11c2.q)={vdd*(1)}
.ic v(xa.xr11c3.q)={vdd*(0)}
.ic v(xa.xr11c4.q)={vdd*(1)}
.ic v(xa.xr11c5.q)={vdd*(0)}
.ic v(xa.xr11c6.q)={vdd*(1)}
.ic v(xa.xr11c7.q)={vdd*(0)}
.ic v(xa.xr11c8.q)={vdd*(1)}
.ic v(xa.xr11c9.q)={vdd*(0)}
.ic v(xa.xr11c10.q)={vdd*(1)}
.ic v(xa.xr11c11.q)={vdd*(0)}
.ic v(xa.xr11c12.q)={vdd*(1)}
.ic v(xa.xr11c13.q)={vdd*(0)}
.ic v(xa.xr11c14.q)={vdd*(1)}
.ic v(xa.xr11c15.q)={vdd*(0)}
.ic v(xa.xr12c0.q)={vdd*(0)}
.ic v(xa.xr12c1.q)={vdd*(1)}
.ic v(xa.xr12c2.q)={vdd*(0)}
.ic v(xa.xr12c3.q)={vdd*(1)}
.ic v(xa.xr12c4.q)={vdd*(0)}
.ic v(xa.xr12c5.q)={vdd*(1)}
.ic v(xa.xr12c6.q)={vdd*(0)}
.ic v(xa.xr12c7.q)={vdd*(1)}
.ic v(xa.xr12c8.q)={vdd*(0)}
.ic v(xa.xr12c9.q)={vdd*(1)}
.ic v(xa.xr12c10.q)={vdd*(0)}
.ic v(xa.xr12c11.q)={vdd*(1)}
.ic v(xa.xr12c12.q)={vdd*(0)}
.ic v(xa.xr12c13.q)={vdd*(1)}
.ic v(xa.xr12c14.q)={vdd*(0)}
.ic v(xa.xr12c15.q)={vdd*(1)}
.ic v(xa.xr13c0.q)={vdd*(1)}
.ic v(xa.xr13c1.q)={vdd*(0)}
.ic v(xa.xr13c2.q)={vdd*(1)}
.ic v(xa.xr13c3.q)={vdd*(0)}
.ic v(xa.xr13c4.q)={vdd*(1)}
.ic v(xa.xr13c5.q)={vdd*(0)}
.ic v(xa.xr13c6.q)={vdd*(1)}
.ic v(xa.xr13c7.q)={vdd*(0)}
.ic v(xa.xr13c8.q)={vdd*(1)}
.ic v(xa.xr13c9.q)={vdd*(0)}
.ic v(xa.xr13c10.q)={vdd*(1)}
.ic v(xa.xr13c11.q)={vdd*(0)}
.ic v(xa.xr13c12.q)={vdd*(1)}
.ic v(xa.xr13c13.q)={vdd*(0)}
.ic v(xa.xr13c14.q)={vdd*(1)}
.ic v(xa.xr13c15.q)={vdd*(0)}
.ic v(xa.xr14c0.q)={vdd*(0)}
.ic v(xa.xr14c1.q)={vdd*(1)}
.ic v(xa.xr14c2.q)={vdd*(0)}
.ic v(xa.xr14c3.q)={vdd*(1)}
.ic v(xa.xr14c4.q)={vdd*(0)}
.ic v(xa.xr14c5.q)={vdd*(1)}
.ic v(xa.xr14c6.q)={vdd*(0)}
.ic v(xa.xr14c7.q)={vdd*(1)}
.ic v(xa.xr14c8.q)={vdd*(0)}
.ic v(xa.xr14c9.q)={vdd*(1)}
.ic v(xa.xr14c10.q)={vdd*(0)}
.ic v(xa.xr14c11.q)={vdd*(1)}
.ic v(xa.xr14c12.q)={vdd*(0)}
.ic v(xa.xr14c13.q)={vdd*(1)}
.ic v(xa.xr14c14.q)={vdd*(0)}
.ic v(xa.xr14c15.q)={vdd*(1)}
.ic v(xa.xr15c0.q)={vdd*(1)}
.ic v(xa.xr15c1.q)={vdd*(0)}
.ic v(xa.xr15c2.q)={vdd*(1)}
.ic v(xa.xr15c3.q)={vdd*(0)}
.ic v(xa.xr15c4.q)={vdd*(1)}
.ic v(xa.xr15c5.q)={vdd*(0)}
.ic v(xa.xr15c6.q)={vdd*(1)}
.ic v(xa.xr15c7.q)={vdd*(0)}
.ic v(xa.xr15c8.q)={vdd*(1)}
.ic v(xa.xr15c9.q)={vdd*(0)}
.ic v(xa.xr15c10.q)={vdd*(1)}
.ic v(xa.xr15c11.q)={vdd*(0)}
.ic v(xa.xr15c12.q)={vdd*(1)}
.ic v(xa.xr15c13.q)={vdd*(0)}
.ic v(xa.xr15c14.q)={vdd*(1)}
.ic v(xa.xr15c15.q)={vdd*(0)}

.control
set num_threads=1
save v(VDDA)
save i(VDDA) i(VBL) i(VRGND) i(VCOLUMN) i(VDD) i(VDRIVER) i(VDBL) i(VDRGND)
save v(xa.xr0c0.q) v(xa.xr0c1.q) v(xa.xr0c2.q) v(xa.xr0c3.q) v(xa.xr0c4.q) v(xa.xr0c5.q) v(xa.xr0c6.q) v(xa.xr0c7.q)
save v(xa.xr0c8.q) v(xa.xr0c9.q) v(xa.xr0c10.q) v(xa.xr0c11.q) v(xa.xr0c12.q) v(xa.xr0c13.q) v(xa.xr0c14.q) v(xa.xr0c15.q)
save v(xa.xr1c0.q) v(xa.xr1c1.q) v(xa.xr1c2.q) v(xa.xr1c3.q) v(xa.xr1c4.q) v(xa.xr1c5.q) v(xa.xr1c6.q) v(xa.xr1c7.q)
save v(xa.xr1c8.q) v(xa.xr1c9.q) v(xa.xr1c10.q) v(xa.xr1c11.q) v(xa.xr1c12.q) v(xa.xr1c13.q) v(xa.xr1c14.q) v(xa.xr1c15.q)
save v(xa.xr2c0.q) v(xa.xr2c1.q) v(xa.xr2c2.q) v(xa.xr2c3.q) v(xa.xr2c4.q) v(xa.xr2c5.q) v(xa.xr2c6.q) v(xa.xr2c7.q)
save v(xa.xr2c8.q) v(xa.xr2c9.q) v(xa.xr2c10.q) v(xa.xr2c11.q) v(xa.xr2c12.q) v(xa.xr2c13.q) v(xa.xr2c14.q) v(xa.xr2c15.q)
save v(xa.xr3c0.q) v(xa.xr3c1.q) v(xa.xr3c2.q) v(xa.xr3c3.q) v(xa.xr3c4.q) v(xa.xr3c5.q) v(xa.xr3c6.q) v(xa.xr3c7.q)
save v(xa.xr3c8.q) v(xa.xr3c9.q) v(xa.xr3c10.q) v(xa.xr3c11.q) v(xa.xr3c12.q) v(xa.xr3c13.q) v(xa.xr3c14.q) v(xa.xr3c15.q)
save v(xa.xr4c0.q) v(xa.xr4c1.q) v(xa.xr4c2.q) v(xa.xr4c3.q) v(xa.xr4c4.q) v(xa.xr4c5.q) v(xa.xr4c6.q) v(xa.xr4c7.q)
save v(xa.xr4c8.q) v(xa.xr4c9.q) v(xa.xr4c10.q) v(xa.xr4c11.q) v(xa.xr4c12.q) v(xa.xr4c13.q) v(xa.xr4c14.q) v(xa.xr4c15.q)
save v(xa.xr5c0.q) v(xa.xr5c1.q) v(xa.xr5c2.q) v(xa.xr5c3.q) v(xa.xr5c4.q) v(xa.xr5c5.q) v(xa.xr5c6.q) v(xa.xr5c7.q)
save v(xa.xr5c8.q) v(xa.xr5c9.q) v(xa.xr5c10.q) v(xa.xr5c11.q) v(xa.xr5c12.q) v(xa.xr5c13.q) v(xa.xr5c14.q) v(xa.xr5c15.q)
save v(xa.xr6c0.q) v(xa.xr6c1.q) v(xa.xr6c2.q) v(xa.xr6c3.q) v(xa.xr6c4.q) v(xa.xr6c5.q) v(xa.xr6c6.q) v(xa.xr6c7.q)
save v(xa.xr6c8.q) v(xa.xr6c9.q) v(xa.xr6c10.q) v(xa.xr6c11.q) v(xa.xr6c12.q) v(xa.xr6c13.q) v(xa.xr6c14.q) v(xa.xr6c15.q)
save v(xa.xr7c0.q) v(xa.xr7c1.q) v(xa.xr7c2.q) v(xa.xr7c3.q) v(xa.xr7c4.q) v(xa.xr7c5.q) v(xa.xr7c6.q) v(xa.xr7c7.q)
save v(xa.xr7c8.q) v(xa.xr7c9.q) v(xa.xr7c10.q) v(xa.xr7c11.q) v(xa.xr7c12.q) v(xa.xr7c13.q) v(xa.xr7c14.q) v(xa.xr7c15.q)
save v(xa.xr8c0.q) v(xa.xr8c1.q) v(xa.xr8c2.q) v(xa.xr8c3.q) v(xa.xr8c4.q) v(xa.xr8c5.q) v(xa.xr8c6.q) v(xa.xr8c7.q)
save v(xa.xr8c8.q) v(xa.xr8c9.q) v(xa.xr8c10.q) v(xa.xr8c11.q) v(xa.xr8c12.q) v(xa.xr8c13.q) v(xa.xr8c14.q) v(xa.xr8c15.q)
save v(xa.xr9c0.q) v(xa.xr9c1.q) v(xa.xr9c2.q) v(xa.xr9c3.q) v(xa.xr9c4.q) v(xa.xr9c5.q) v(xa.xr9c6.q) v(xa.xr9c7.q)
save v(xa.xr9c8.q) v(xa.xr9c9.q) v(xa.xr9c10.q) v(xa.xr9c11.q) v(xa.xr9c12.q) v(xa.xr9c13.q) v(xa.xr9c14.q) v(xa.xr9c15.q)
save v(xa.xr10c0.q) v(xa.xr10c1.q) v(xa.xr10c2.q) v(xa.xr10c3.q) v(xa.xr10c4.q) v(xa.xr10c5.q) v(xa.xr10c6.q) v(xa.xr10c7.q)
save v(xa.xr10c8.q) v(xa.xr10c9.q) v(xa.xr10c10.q) v(xa.xr10c11.q) v(xa.xr10c12.q) v(xa.xr10c13.q) v(xa.xr10c14.q) v(xa.xr10c15.q)
save v(xa.xr11c0.q) v(xa.xr11c1.q) v(xa.xr11c2.q) v(xa.xr11c3.q) v(xa.xr11c4.q) v(xa.xr11c5.q) v(xa.xr11c6.q) v(xa.xr11c7.q)
save v(xa.xr11c8.q) v(xa.xr11c9.q) v(xa.xr11c10.q) v(xa.xr11c11.q) v(xa.xr11c12.q) v(xa.xr11c13.q) v(xa.xr11c14.q) v(xa.xr11c15.q)
save v(xa.xr12c0.q) v(xa.xr12c1.q) v(xa.xr12c2.q) v(xa.xr12c3.q) v(xa.xr12c4.q) v(xa.xr12c5.q) v(xa.xr12c6.q) v(xa.xr12c7.q)
save v(xa.xr12c8.q) v(xa.xr12c9.q) v(xa.xr12c10.q) v(xa.xr12c11.q) v(xa.xr12c12.q) v(xa.xr12c13.q) v(xa.xr12c14.q) v(xa.xr12c15.q)
save v(xa.xr13c0.q) v(xa.xr13c1.q) v(xa.xr13c2.q) v(xa.xr13c3.q) v(xa.xr13c4.q) v(xa.xr13c5.q) v(xa.xr13c6.q) v(xa.xr13c7.q)
save v(xa.xr13c8.q) v(xa.xr13c9.q) v(xa.xr13c10.q) v(xa.xr13c11.q) v(xa.xr13c12.q) v(xa.xr13c13.q) v(xa.xr13c14.q) v(xa.xr13c15.q)
save v(xa.xr14c0.q) v(xa.xr14c1.q) v(xa.xr14c2.q) v(xa.xr14c3.q) v(xa.xr14c4.q) v(xa.xr14c5.q) v(xa.xr14c6.q) v(xa.xr14c7.q)
save v(xa.xr14c8.q) v(xa.xr14c9.q) v(xa.xr14c10.q) v(xa.xr14c11.q) v(xa.xr14c12.q) v(xa.xr14c13.q) v(xa.xr14c14.q) v(xa.xr14c15.q)
save v(xa.xr15c0.q) v(xa.xr15c1.q) v(xa.xr15c2.q) v(xa.xr15c3.q) v(xa.xr15c4.q) v(xa.xr15c5.q) v(xa.xr15c6.q) v(xa.xr15c7.q)
save v(xa.xr15c8.q) v(xa.xr15c9.q) v(xa.xr15c10.q) v(xa.xr15c11.q) v(xa.xr15c12.q) v(xa.xr15c13.q) v(xa.xr15c14.q) v(xa.xr15c15.q)
tran 1n 1000n 0 20n
write standby_blocks.raw

* PRELOAD CHECK
let last = length(time) - 1
let half = v(vdda)[last] / 2
let kept = 0
let kept = kept + (v(xa.xr0c0.q)[last] lt half)
let kept = kept + (v(xa.xr0c1.q)[last] gt half)
let kept = kept + (v(xa.xr0c2.q)[last] lt half)
let kept = kept + (v(xa.xr0c3.q)[last] gt half)
let kept = kept + (v(xa.xr0c4.q)[last] lt half)
let kept = kept + (v(xa.xr0c5.q)[last] gt half)
let kept = kept + (v(xa.xr0c6.q)[last] lt half)
let kept = kept + (v(xa.xr0c7.q)[last] gt half)
let kept = kept + (v(xa.xr0c8.q)[last] lt half)
let kept = kept + (v(xa.xr0c9.q)[last] gt half)
let kept = kept + (v(xa.xr0c10.q)[last] lt half)
let kept = kept + (v(xa.xr0c11.q)[last] gt half)
let kept = kept + (v(xa.xr0c12.q)[last] lt half)
let kept = kept + (v(xa.xr0c13.q)[last] gt half)
let kept = kept + (v(xa.xr0c14.q)[last] lt half)
let kept = kept + (v(xa.xr0c15.q)[last] gt half)
let kept = kept + (v(xa.xr1c0.q)[last] gt half)
let kept = kept + (v(xa.xr1c1.q)[last] lt half)
let kept = kept + (v(xa.xr1c2.q)[last] gt half)
let kept = kept + (v(xa.xr1c3.q)[last] lt half)
let kept = kept + (v(xa.xr1c4.q)[last] gt half)
let kept = kept + (v(xa.xr1c5.q)[last] lt half)
let kept = kept + (v(xa.xr1c6.q)[last] gt half)
let kept = kept + (v(xa.xr1c7.q)[last] lt half)
let kept = kept + (v(xa.xr1c8.q)[last] gt half)
let kept = kept + (v(xa.xr1c9.q)[last] lt half)
let kept = kept + (v(xa.xr1c10.q)[last] gt half)
let kept = kept + (v(xa.xr1c11.q)[last] lt half)
let kept = kept + (v(xa.xr1c12.q)[last] gt half)
let kept = kept + (v(xa.xr1c13.q)[last] lt half)
let kept = kept + (v(xa.xr1c14.q)[last] gt half)
let kept = kept + (v(xa.xr1c15.q)[last] lt half)
let kept = kept + (v(xa.xr2c0.q)[last] lt half)
let kept = kept + (v(xa.xr2c1.q)[last] gt half)
let kept = kept + (v(xa.xr2c2.q)[last] lt half)
let kept = kept + (v(xa.xr2c3.q)[last] gt half)
let kept = kept + (v(xa.xr2c4.q)[last] lt half)
let kept = kept + (v(xa.xr2c5.q)[last] gt half)
let kept = kept + (v(xa.xr2c6.q)[last] lt half)
let kept = kept + (v(xa.xr2c7.q)[last] gt half)
let kept = kept + (v(xa.xr2c8.q)[last] lt half)
let kept = kept + (v(xa.xr2c9.q)[last] gt half)
let kept = kept + (v(xa.xr2c10.q)[last] lt half)
let kept = kept + (v(xa.xr2c11.q)[last] gt half)
let kept = kept + (v(xa.xr2c12.q)[last] lt half)
let kept = kept + (v(xa.xr2c13.q)[last] gt half)
let kept = kept + (v(xa.xr2c14.q)[last] lt half)
let kept = kept + (v(xa.xr2c15.q)[last] gt half)
let kept = kept + (v(xa.xr3c0.q)[last] gt half)
let kept = kept + (v(xa.xr3c1.q)[last] lt half)
let kept = kept + (v(xa.xr3c2.q)[last] gt half)
let kept = kept + (v(xa.xr3c3.q)[last] lt half)
let kept = kept + (v(xa.xr3c4.q)[last] gt half)
let kept = kept + (v(xa.xr3c5.q)[last] lt half)
let kept = kept + (v(xa.xr3c6.q)[last] gt half)
let kept = kept + (v(xa.xr3c7.q)[last] lt half)
let kept = kept + (v(xa.xr3c8.q)[last] gt half)
let kept = kept + (v(xa.xr3c9.q)[last] lt half)
let kept = kept + (v(xa.xr3c10.q)[last] gt half)
let kept = kept + (v(xa.xr3c11.q)[last] lt half)
let kept = kept + (v(xa.xr3c12.q)[last] gt half)
let kept = kept + (v(xa.xr3c13.q)[last] lt half)
let kept = kept + (v(xa.xr3c14.q)[last] gt half)
let kept = kept + (v(xa.xr3c15.q)[last] lt half)
let kept = kept + (v(xa.xr4c0.q)[last] lt half)
let kept = kept + (v(xa.xr4c1.q)[last] gt half)
let kept = kept + (v(xa.xr4c2.q)[last] lt half)
let kept = kept + (v(xa.xr4c3.q)[last] gt half)
let kept = kept + (v(xa.xr4c4.q)[last] lt half)
let kept = kept + (v(xa.xr4c5.q)[last] gt half)
let kept = kept + (v(xa.xr4c6.q)[last] lt half)
let kept = kept + (v(xa.xr4c7.q)[last] gt half)
let kept = kept + (v(xa.xr4c8.q)[last] lt half)
let kept = kept + (v(xa.xr4c9.q)[last] gt half)
let kept = kept + (v(xa.xr4c10.q)[last] lt half)
let kept = kept + (v(xa.xr4c11.q)[last] gt half)
let kept = kept + (v(xa.xr4c12.q)[last] lt half)
let kept = kept + (v(xa.xr4c13.q)[last] gt half)
let kept = kept + (v(xa.xr4c14.q)[last] lt half)
let kept = kept + (v(xa.xr4c15.q)[last] gt half)
let kept = kept + (v(xa.xr5c0.q)[last] gt half)
let kept = kept + (v(xa.xr5c1.q)[last] lt half)
let kept = kept + (v(xa.xr5c2.q)[last] gt half)
let kept = kept + (v(xa.xr5c3.q)[last] lt half)
let kept = kept + (v(xa.xr5c4.q)[last] gt half)
let kept = kept + (v(xa.xr5c5.q)[last] lt half)
let kept = kept + (v(xa.xr5c6.q)[last] gt half)
let kept = kept + (v(xa.xr5c7.q)[last] lt half)
let kept = kept + (v(xa.xr5c8.q)[last] gt half)
let kept = kept + (v(xa.xr5c9.q)[last] lt half)
let kept = kept + (v(xa.xr5c10.q)[last] gt half)
let kept = kept + (v(xa.xr5c11.q)[last] lt half)
let kept = kept + (v(xa.xr5c12.q)[last] gt half)
let kept = kept + (v(xa.xr5c13.q)[last] lt half)
let kept = kept + (v(xa.xr5c14.q)[last] gt half)
let kept = kept + (v(xa.xr5c15.q)[last] lt half)
let kept = kept + (v(xa.xr6c0.q)[last] lt half)
let kept = kept + (v(xa.xr6c1.q)[last] gt half)
let kept = kept + (v(xa.xr6c2.q)[last] lt half)
let kept = kept + (v(xa.xr6c3.q)[last] gt half)
let kept = kept + (v(xa.xr6c4.q)[last] lt half)
let kept = kept + (v(xa.xr6c5.q)[last] gt half)
let kept = kept + (v(xa.xr6c6.q)[last] lt half)
let kept = kept + (v(xa.xr6c7.q)[last] gt half)
let kept = kept + (v(xa.xr6c8.q)[last] lt half)
let kept = kept + (v(xa.xr6c9.q)[last] gt half)
let kept = kept + (v(xa.xr6c10.q)[last] lt half)
let kept = kept + (v(xa.xr6c11.q)[last] gt half)
let kept = kept + (v(xa.xr6c12.q)[last] lt half)
let kept = kept + (v(xa.xr6c13.q)[last] gt half)
let kept = kept + (v(xa.xr6c14.q)[last] lt half)
let kept = kept + (v(xa.xr6c15.q)[last] gt half)
let kept = kept + (v(xa.xr7c0.q)[last] gt half)
let kept = kept + (v(xa.xr7c1.q)[last] lt half)
let kept = kept + (v(xa.xr7c2.q)[last] gt half)
let kept = kept + (v(xa.xr7c3.q)[last] lt half)
let kept = kept + (v(xa.xr7c4.q)[last] gt half)
let kept = kept + (v(xa.xr7c5.q)[last] lt half)
let kept = kept + (v(xa.xr7c6.q)[last] gt half)
let kept = kept + (v(xa.xr7c7.q)[last] lt half)
let kept = kept + (v(xa.xr7c8.q)[last] gt half)
let kept = kept + (v(xa.xr7c9.q)[last] lt half)
let kept = kept + (v(xa.xr7c10.q)[last] gt half)
let kept = kept + (v(xa.xr7c11.q)[last] lt half)
let kept = kept + (v(xa.xr7c12.q)[last] gt half)
let kept = kept + (v(xa.xr7c13.q)[last] lt half)
let kept = kept + (v(xa.xr7c14.q)[last] gt half)
let kept = kept + (v(xa.xr7c15.q)[last] lt half)
let kept = kept + (v(xa.xr8c0.q)[last] lt half)
let kept = kept + (v(xa.xr8c1.q)[last] gt half)
let kept = kept + (v(xa.xr8c2.q)[last] lt half)
let kept = kept + (v(xa.xr8c3.q)[last] gt half)
let kept = kept + (v(xa.xr8c4.q)[last] lt half)
let kept = kept + (v(xa.xr8c5.q)[last] gt half)
let kept = kept + (v(xa.xr8c6.q)[last] lt half)
let kept = kept + (v(xa.xr8c7.q)[last] gt half)
let kept = kept + (v(xa.xr8c8.q)[last] lt half)
let kept = kept + (v(xa.xr8c9.q)[last] gt half)
let kept = kept + (v(xa.xr8c10.q)[last] lt half)
let kept = kept + (v(xa.xr8c11.q)[last] gt half)
let kept = kept + (v(xa.xr8c12.q)[last] lt half)
let kept = kept + (v(xa.xr8c13.q)[last] gt half)
let kept = kept + (v(xa.xr8c14.q)[last] lt half)
let kept = kept + (v(xa.xr8c15.q)[last] gt half)
let kept = kept + (v(xa.xr9c0.q)[last] gt half)
let kept = kept + (v(xa.xr9c1.q)[last] lt half)
let kept = kept + (v(xa.xr9c2.q)[last] gt half)
let kept = kept + (v(xa.xr9c3.q)[last] lt half)
let kept = kept + (v(xa.xr9c4.q)[last] gt half)
let kept = kept + (v(xa.xr9c5.q)[last] lt half)
let kept = kept + (v(xa.xr9c6.q)[last] gt half)
let kept = kept + (v(xa.xr9c7.q)[last] lt half)
let kept = kept + (v(xa.xr9c8.q)[last] gt half)
let kept = kept + (v(xa.xr9c9.q)[last] lt half)
let kept = kept + (v(xa.xr9c10.q)[last] gt half)
let kept = kept + (v(xa.xr9c11.q)[last] lt half)
let kept = kept + (v(xa.xr9c12.q)[last] gt half)
let kept = kept + (v(xa.xr9c13.q)[last] lt half)
let kept = kept + (v(xa.xr9c14.q)[last] gt half)
let kept = kept + (v(xa.xr9c15.q)[last] lt half)
let kept = kept + (v(xa.xr10c0.q)[last] lt half)
let kept = kept + (v(xa.xr10c1.q)[last] gt half)
let kept = kept + (v(xa.xr10c2.q)[last] lt half)
let kept = kept + (v(xa.xr10c3.q)[last] gt half)
let kept = kept + (v(xa.xr10c4.q)[last] lt half)
let kept = kept + (v(xa.xr10c5.q)[last] gt half)
let kept = kept + (v(xa.xr10c6.q)[last] lt half)
let kept = kept + (v(xa.xr10c7.q)[last] gt half)
let kept = kept + (v(xa.xr10c8.q)[last] lt half)
let kept = kept + (v(xa.xr10c9.q)[last] gt half)
let kept = kept + (v(xa.xr10c10.q)[last] lt half)
let kept = kept + (v(xa.xr10c11.q)[last] gt half)
let kept = kept + (v(xa.xr10c12.q)[last] lt half)
let kept = kept + (v(xa.xr10c13.q)[last] gt half)
let kept = kept + (v(xa.xr10c14.q)[last] lt half)
let kept = kept + (v(xa.xr10c15.q)[last] gt half)
let kept = kept + (v(xa.xr11c0.q)[last] gt half)
let kept = kept + (v(xa.xr11c1.q)[last] lt half)
let kept = kept + (v(xa.xr11c2.q)[last] gt half)
let kept = kept + (v(xa.xr11c3.q)[last] lt half)
let kept = kept + (v(xa.xr11c4.q)[last] gt half)
let kept = kept + (v(xa.xr11c5.q)[last] lt half)
let kept = kept + (v(xa.xr11c6.q)[last] gt half)
let kept = kept + (v(xa.xr11c7.q)[last] lt half)
let kept = kept + (v(xa.xr11c8.q)[last] gt half)
let kept = kept + (v(xa.xr11c9.q)[last] lt half)
let kept = kept + (v(xa.xr11c10.q)[last] gt half)
let kept = kept + (v(xa.xr11c11.q)[last] lt half)
let kept = kept + (v(xa.xr11c12.q)[last] gt half)
let kept = kept + (v(xa.xr11c13.q)[last] lt half)
let kept = kept + (v(xa.xr11c14.q)[last] gt half)
let kept = kept + (v(xa.xr11c15.q)[last] lt half)
let kept = kept + (v(xa.xr12c0.q)[last] lt half)
let kept = kept + (v(xa.xr12c1.q)[last] gt half)
let kept = kept + (v(xa.xr12c2.q)[last] lt half)
let kept = kept + (v(xa.xr12c3.q)[last] gt half)
let kept = kept + (v(xa.xr12c4.q)[last] lt half)
let kept = kept + (v(xa.xr12c5.q)[last] gt half)
let kept = kept + (v(xa.xr12c6.q)[last] lt half)
let kept = kept + (v(xa.xr12c7.q)[last] gt half)
let kept = kept + (v(xa.xr12c8.q)[last] lt half)
let kept = kept + (v(xa.xr12c9.q)[last] gt half)
let kept = kept + (v(xa.xr12c10.q)[last] lt half)
let kept = kept + (v(xa.xr12c11.q)[last] gt half)
let kept = kept + (v(xa.xr12c12.q)[last] lt half)
let kept = kept + (v(xa.xr12c13.q)[last] gt half)
let kept = kept + (v(xa.xr12c14.q)[last] lt half)
let kept = kept + (v(xa.xr12c15.q)[last] gt half)
let kept = kept + (v(xa.xr13c0.q)[last] gt half)
let kept = kept + (v(xa.xr13c1.q)[last] lt half)
let kept = kept + (v(xa.xr13c2.q)[last] gt half)
let kept = kept + (v(xa.xr13c3.q)[last] lt half)
let kept = kept + (v(xa.xr13c4.q)[last] gt half)
let kept = kept + (v(xa.xr13c5.q)[last] lt half)
let kept = kept + (v(xa.xr13c6.q)[last] gt half)
let kept = kept + (v(xa.xr13c7.q)[last] lt half)
let kept = kept + (v(xa.xr13c8.q)[last] gt half)
let kept = kept + (v(xa.xr13c9.q)[last] lt half)
let kept = kept + (v(xa.xr13c10.q)[last] gt half)
let kept = kept + (v(xa.xr13c11.q)[last] lt half)
let kept = kept + (v(xa.xr13c12.q)[last] gt half)
let kept = kept + (v(xa.xr13c13.q)[last] lt half)
let kept = kept + (v(xa.xr13c14.q)[last] gt half)
let kept = kept + (v(xa.xr13c15.q)[last] lt half)
let kept = kept + (v(xa.xr14c0.q)[last] lt half)
let kept = kept + (v(xa.xr14c1.q)[last] gt half)
let kept = kept + (v(xa.xr14c2.q)[last] lt half)
let kept = kept + (v(xa.xr14c3.q)[last] gt half)
let kept = kept + (v(xa.xr14c4.q)[last] lt half)
let kept = kept + (v(xa.xr14c5.q)[last] gt half)
let kept = kept + (v(xa.xr14c6.q)[last] lt half)
let kept = kept + (v(xa.xr14c7.q)[last] gt half)
let kept = kept + (v(xa.xr14c8.q)[last] lt half)
let kept = kept + (v(xa.xr14c9.q)[last] gt half)
let kept = kept + (v(xa.xr14c10.q)[last] lt half)
let kept = kept + (v(xa.xr14c11.q)[last] gt half)
let kept = kept + (v(xa.xr14c12.q)[last] lt half)
let kept = kept + (v(xa.xr14c13.q)[last] gt half)
let kept = kept + (v(xa.xr14c14.q)[last] lt half)
let kept = kept + (v(xa.xr14c15.q)[last] gt half)
let kept = kept + (v(xa.xr15c0.q)[last] gt half)
let kept = kept + (v(xa.xr15c1.q)[last] lt half)
let kept = kept + (v(xa.xr15c2.q)[last] gt half)
let kept = kept + (v(xa.xr15c3.q)[last] lt half)
let kept = kept + (v(xa.xr15c4.q)[last] gt half)
let kept = kept + (v(xa.xr15c5.q)[last] lt half)
let kept = kept + (v(xa.xr15c6.q)[last] gt half)
let kept = kept + (v(xa.xr15c7.q)[last] lt half)
let kept = kept + (v(xa.xr15c8.q)[last] gt half)
let kept = kept + (v(xa.xr15c9.q)[last] lt half)
let kept = kept + (v(xa.xr15c10.q)[last] gt half)
let kept = kept + (v(xa.xr15c11.q)[last] lt half)
let kept = kept + (v(xa.xr15c12.q)[last] gt half)
let kept = kept + (v(xa.xr15c13.q)[last] lt half)
let kept = kept + (v(xa.xr15c14.q)[last] gt half)
let kept = kept + (v(xa.xr15c15.q)[last] lt half)
if kept < 256
  echo "error: $&kept of 256 cells kept their data"
  quit 1
end

* CURRENT BY BLOCK
meas tran array_supply avg i(VDDA) from=500n to=1000n
meas tran array_bitline avg i(VBL) from=500n to=1000n
meas tran array_rgnd avg i(VRGND) from=500n to=1000n
meas tran column avg i(VCOLUMN) from=500n to=1000n
meas tran decoder_vdd avg i(VDD) from=500n to=1000n
meas tran decoder_vdda avg i(VDRIVER) from=500n to=1000n
meas tran bitline_drivers avg i(VDBL) from=500n to=1000n
meas tran rgnd_drivers avg i(VDRGND) from=500n to=1000n
let i_array_na = -(array_supply + array_bitline + array_rgnd)*1e9
let i_array_supply_na = -array_supply*1e9
let i_array_bitline_na = -array_bitline*1e9
let i_array_rgnd_na = -array_rgnd*1e9
let i_read_column_na = -column*1e9
let i_cells_na = i_array_na - 16*i_read_column_na
let i_bitline_drivers_na = -bitline_drivers*1e9
let i_rgnd_drivers_na = -rgnd_drivers*1e9
let i_decoder_vdda_na = -decoder_vdda*1e9
let i_decoder_vdd_na = -decoder_vdd*1e9
let i_vdda_total_na = i_array_na + i_bitline_drivers_na + i_rgnd_drivers_na + i_decoder_vdda_na
echo "i_array_na = $&i_array_na"
echo "i_array_supply_na = $&i_array_supply_na"
echo "i_array_bitline_na = $&i_array_bitline_na"
echo "i_array_rgnd_na = $&i_array_rgnd_na"
echo "i_read_column_na = $&i_read_column_na"
echo "i_cells_na = $&i_cells_na"
echo "i_bitline_drivers_na = $&i_bitline_drivers_na"
echo "i_rgnd_drivers_na = $&i_rgnd_drivers_na"
echo "i_decoder_vdda_na = $&i_decoder_vdda_na"
echo "i_decoder_vdd_na = $&i_decoder_vdd_na"
echo "i_vdda_total_na = $&i_vdda_total_na"
.endc
.end
