* SmidgeRAM 10T bit cell
.subckt smidgeram_bitcell BL BLB WL HS RWL RBL RGND VDDA VSS

* LATCH
XP1 Q  QB VDDA VDDA sg13_lv_pmos w=0.15u l=5.0u ng=1  ; 0.10 uA at sf_cold, 1/23 of l=0.13u, so the write stack pulls Q near BL
XN1 Q  QB VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1  ; l=0.13u has the highest NMOS Vt, 0.2 nA off at fast_hot, and 0.3u leaks less than 0.15u
XP2 QB Q  VDDA VDDA sg13_lv_pmos w=0.15u l=5.0u ng=1  ; as XP1
XN2 QB Q  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1  ; as XN1

* WRITE STACKS
XN3 BL  WL MQ  VSS sg13_lv_nmos w=0.80u l=0.30u ng=1  ; low-Vt length, 13 uA against 4 uA at l=0.13u (sf_cold), leak held off by XN5
XN5 MQ  HS Q   VSS sg13_lv_nmos w=0.80u l=0.14u ng=1  ; HS and WL edge coupling about 0.45*0.8 = 7% of VDD, l=0.14u buys 10 mV WM for 0.03 nA
XN4 BLB WL MQB VSS sg13_lv_nmos w=0.80u l=0.30u ng=1  ; as XN3
XN6 MQB HS QB  VSS sg13_lv_nmos w=0.80u l=0.14u ng=1  ; as XN5

* READ STACK
XN7 RBL Q   MR   VSS sg13_lv_nmos w=0.80u l=0.13u ng=1  ; 0.5 uA at slow_cold against 0.2 uA at 0.3u, RBL trips in about 60 ns, l=0.13u for the lowest off current
XN8 MR  RWL RGND VSS sg13_lv_nmos w=0.80u l=0.13u ng=1  ; as XN7, and minimum length keeps the on/off ratio
.ends
