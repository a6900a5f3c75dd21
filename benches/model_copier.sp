camber-copier model: copier transfers over the held current range
.param t_cycle=600n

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

* holding copier A and a second holding copier H, as drawn, and the sampling copier B
* B's memory devices are read for the current it would hold, so B is the schematic with its probes.
* A keeps its extra capacitance off, because it samples the input for only 200 ns.
XA xa sa 0 vbn vbp vcop vwella bn bp vdda vssa camber_copier
XH xh sh wide vbn vbp vcop vwellh bn bp vdda vssa camber_copier
XB xb sb wide vbn vbp vcop vwellb bn bp vdda vssa dnb dnb dpb dpb gnb gpb camber_copier_open
XWA vwella vcop vdda vdda vssa camber_well
XWH vwellh vcop vdda vdda vssa camber_well
XWB vwellb vcop vdda vdda vssa camber_well
XTA xa xb ta vdda vssa camber_switch
XTH xh xb th vdda vssa camber_switch

* input: nine held currents from -20 to +20 uA, one cycle each, alternating in sign
IINB 0 iin_src PWL(0 -20u 550n -20u 560n 20u 1150n 20u 1160n -15u 1750n -15u 1760n 15u
+ 2350n 15u 2360n -10u 2950n -10u 2960n 10u 3550n 10u 3560n -5u 4150n -5u 4160n 5u 4750n 5u 4760n 0)
RINB iin_src 0 10meg
CINB iin_src 0 0.5p
VIIN iin_src iin 0
XIN iin xa ein vdda vssa camber_switch
XIND iin dump eind vdda vssa camber_switch

* sequence: A samples the input for 200 ns, then holds into B, which samples for 300 ns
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

.control
set num_threads=1
save i(viin) v(xa) v(vdda) @m.xb.xmn.msky130_fd_pr__nfet_01v8[id] @m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
echo "model copier: nine transfers over 5.4 us"
tran 0.2n 5.4u 0 1n

* the current that B's memory devices sink, as in the copier bench
let sampled_b = @m.xb.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
set wr_singlescale
set wr_vecnames
wrdata model_copier.txt i(viin) v(xa) sampled_b

* Repeat with the extra memory capacitance on every copier, as in bit cycles 0 and 1.
meas tran supply find v(vdda) at=10n
alter vwide dc = $&supply
echo "model copier: nine transfers with the extra capacitance"
tran 0.2n 5.4u 0 1n
let sampled_b = @m.xb.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata model_copier_wide.txt i(viin) v(xa) sampled_b
.endc
.end
