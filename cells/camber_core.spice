* camber_core
.subckt camber_core IIN IREF PD READY STROBE BIT s1 s2 s3 t13 t23 t1c in3 rsrc rsnk w1 w2 w3 VDDA VSSA VDDD VSSD

* bias, rail and dump node
XBIAS IREFN PD READY VBN VBP VCOP VWELL BN BP DUMP VDDA VSSA camber_bias

* reference source and sink
XREF X3 DUMP RSRC_SW RSRCD_SW RSNK_SW RSNKD_SW IREF IREFN PD VDDA VSSA camber_reference

* copiers, each on a memory well of its own
XC1 X1 S1_SW w1 VBN VBP VCOP VWELL1 BN BP VDDA VSSA camber_copier
XC2 X2 S2_SW w2 VBN VBP VCOP VWELL2 BN BP VDDA VSSA camber_copier
XC3 X3 S3_SW w3 VBN VBP VCOP VWELL3 BN BP VDDA VSSA camber_copier
XW1 VWELL1 VCOP READY VDDA VSSA camber_well
XW2 VWELL2 VCOP READY VDDA VSSA camber_well
XW3 VWELL3 VCOP READY VDDA VSSA camber_well

* transfer and input switches
XT13 X1 X3 T13_SW VDDA VSSA camber_switch
XT23 X2 X3 T23_SW VDDA VSSA camber_switch
XT1C X1 CIN T1C_SW VDDA VSSA camber_switch
XIN3 IIN X3 IN3_SW VDDA VSSA camber_switch
XIND IIN DUMP IND_SW VDDA VSSA camber_switch

* comparator
XCMP CIN T1C_SW STROBE BIT VCOP VDDA VSSA camber_comparator

* switch order
* Switch enables carry _SW: ngspice ignores case, so S1 would be the raw enable s1.
XPHASE s1 s2 s3 t13 t23 t1c in3 rsrc rsnk S1_SW S2_SW S3_SW T13_SW T23_SW T1C_SW IN3_SW IND_SW RSRC_SW RSRCD_SW RSNK_SW RSNKD_SW VDDD VSSD camber_phase_delay

* estimated wiring
CWX1 X1 VSSA 20f
CWX2 X2 VSSA 20f
CWX3 X3 VSSA 30f
CWCI CIN VSSA 10f
CWIN IIN VSSA 20f
CWDU DUMP VSSA 30f
CWCO VCOP VSSA 60f
CWWE VWELL VSSA 10f
CWW1 VWELL1 VSSA 15f
CWW2 VWELL2 VSSA 15f
CWW3 VWELL3 VSSA 15f
CWBN VBN VSSA 20f
CWBP VBP VSSA 20f
CWRN IREFN VSSA 20f
* the A sides of the transfer and input switches
CWAT13 X1 VSSA 2f
CWAT23 X2 VSSA 2f
CWAT1C X1 VSSA 2f
CWAIN3 IIN VSSA 2f
CWAIND IIN VSSA 2f
.ends
