* camber copier pair with its neighbours

* supplies and bench reference
VDDA vdda 0 {vdd}
VSSA vssa 0 0

* extra memory capacitance off, as in bit cycles 2 to 9
VWIDE wide 0 0
IREFB 0 iref_src 20u
RREFB iref_src 0 10meg
CREFB iref_src 0 0.5p
VIREF iref_src iref 0
VPD pd 0 0

* bias, reference (steered to the dump node) and rail
XBIAS irefn pd vdda vbn vbp vcop vwell bn bp dump vdda vssa camber_bias
XREF xb dump vssa vdda vssa vdda iref irefn pd vdda vssa camber_reference

* copier under test A, a second holding copier H, and the sampling neighbour B
* The keepers on A's gates only define the operating point of the noise run in hold.
XA xa sa wide vbn vbp vcop vwella bn bp vdda vssa dna dna dpa dpa gna gpa camber_copier_open
RKN gna keep_n 1e15 noisy=0
VKN keep_n 0 0
RKP gpa keep_p 1e15 noisy=0
VKP keep_p 0 0
XH xh sh wide vbn vbp vcop vwellh bn bp vdda vssa camber_copier
XB xb sb wide vbn vbp vcop vwellb bn bp vdda vssa dnb dnb dpb dpb gnb gpb camber_copier_open
XTA xa xb ta vdda vssa camber_switch
XTH xh xb th vdda vssa camber_switch

* memory wells, one for each copier as in the converter
XWA vwella vcop vdda vdda vssa camber_well
XWH vwellh vcop vdda vdda vssa camber_well
XWB vwellb vcop vdda vdda vssa camber_well

* noise probe: the current a copier would hold, gm_n v(GN) + gm_p v(GP, VCOP), on a noiseless 1 Ohm
* The PMOS side is read against VCOP, because its memory capacitor holds the gate to the rail.
GNA 0 held_a gna 0 0
GPA 0 held_a gpa vcop 0
RHA held_a 0 1 noisy=0
GNB 0 held_b gnb 0 0
GPB 0 held_b gpb vcop 0
RHB held_b 0 1 noisy=0

* input path (the input source IINB is the deck's own)
RINB iin_src 0 10meg
CINB iin_src 0 0.5p
VIIN iin_src iin 0
XIN iin xa ein vdda vssa camber_switch
XIND iin dump eind vdda vssa camber_switch

* sequence: A samples the input for 200 ns, then holds into B, which samples for 300 ns
* The sampling enables start high, so the operating point is the sampling state.
VSA sa 0 PULSE({vdd} 0 200n 0.2n 0.2n {t_cycle - 200.4n} {t_cycle})
VSH sh 0 PULSE({vdd} 0 200n 0.2n 0.2n {t_cycle - 200.4n} {t_cycle})
VEIN ein 0 PULSE({vdd} 0 204n 0.2n 0.2n {t_cycle - 204.4n} {t_cycle})
VEIND eind 0 PULSE(0 {vdd} 202n 0.2n 0.2n {t_cycle - 202.4n} {t_cycle})
VTA ta 0 PULSE(0 {vdd} 206n 0.2n 0.2n 300n {t_cycle})
VTH th 0 PULSE(0 {vdd} 206n 0.2n 0.2n 300n {t_cycle})
VSB sb 0 PULSE({vdd} 0 {206n + 300n - 2n} 0.2n 0.2n 100n {t_cycle})

* Held currents move by up to 0.5 LSB with ngspice's default reltol of 1e-3 and agree within 0.05 LSB
* from 1e-4 down, where a 1 ns step ceiling is as close as 0.2 ns (design notes, Simulator tolerance).
.options reltol=1e-4
