* converter drive

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSSA vssa 0 0
VSSD vssd 0 0

* bench reference: 20 uA into IREF, measured at the pin
IREFB 0 iref_src 20u
RREFB iref_src 0 10meg
CREFB iref_src 0 0.5p
VIREF iref_src iref 0

* input current, measured at the pin (the source IINB is the deck's own)
RINB iin_src 0 10meg
CINB iin_src 0 0.5p
VIIN iin_src iin 0

* clock and power-down through 1 kOhm
VCLKB clk_src 0 PULSE(0 {vddd} 50n 1n 1n 49n 100n)
RCLKB clk_src clk 1k
VPDB pd_src 0 PWL(0 {vddd} {pd_release} {vddd} {pd_release+1n} 0)
RPDB pd_src pd 1k

* converter
XCORE iin iref pd ready strobe bit s1 s2 s3 t13 t23 t1c in3 rsrc rsnk w1 w2 w3 vdda vssa vddd vssd camber_core
