camber-copier rail: held-current error of a full-scale copy for steps on VDDA and on the VCOP load
.param t_cycle=1.6u

* supplies, the VDDA step stacked on the supply
VDDA vdda_dc 0 {vdd}
VSTEP vdda vdda_dc PWL(0 0 1 0)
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

* extra rail load, as copiers 1 and 2 sourcing full scale in step 3
ILOAD vcop vssa PWL(0 0 1 0)

* holding copier A, a second holding copier H, and the sampling neighbour B
* B's memorised current is read from its devices, which an extracted copier renumbers,
* so B is the opened copier's schematic with its boosters closed.
XA xa sa wide vbn vbp vcop vwella bn bp vdda vssa camber_copier
XH xh sh wide vbn vbp vcop vwellh bn bp vdda vssa camber_copier
XB xb sb wide vbn vbp vcop vwellb bn bp vdda vssa dnb dnb dpb dpb gnb gpb camber_copier_open
XWA vwella vcop vdda vdda vssa camber_well
XWH vwellh vcop vdda vdda vssa camber_well
XWB vwellb vcop vdda vdda vssa camber_well
XTA xa xb ta vdda vssa camber_switch
XTH xh xb th vdda vssa camber_switch

* input: +20 uA in the first cycle, -20 uA in the second
IINB 0 iin_src PWL(0 20u {t_cycle - 50n} 20u {t_cycle - 40n} -20u)
RINB iin_src 0 10meg
CINB iin_src 0 0.5p
VIIN iin_src iin 0
XIN iin xa ein vdda vssa camber_switch
XIND iin dump eind vdda vssa camber_switch

* sequence: A samples for 200 ns, then holds into B for 1.3 us
VSA sa 0 PULSE({vdd} 0 200n 0.2n 0.2n {t_cycle - 200.4n} {t_cycle})
VSH sh 0 PULSE({vdd} 0 200n 0.2n 0.2n {t_cycle - 200.4n} {t_cycle})
VEIN ein 0 PULSE({vdd} 0 204n 0.2n 0.2n {t_cycle - 204.4n} {t_cycle})
VEIND eind 0 PULSE(0 {vdd} 202n 0.2n 0.2n {t_cycle - 202.4n} {t_cycle})
VTA ta 0 PULSE(0 {vdd} 206n 0.2n 0.2n 1300n {t_cycle})
VTH th 0 PULSE(0 {vdd} 206n 0.2n 0.2n 1300n {t_cycle})
VSB sb 0 PULSE({vdd} 0 {206n + 1300n - 2n} 0.2n 0.2n 100n {t_cycle})

* Held currents move by up to 0.5 LSB with ngspice's default reltol of 1e-3 and agree within 0.05 LSB
* from 1e-4 down, where a 1 ns step ceiling is as close as 0.2 ns (design notes, Simulator tolerance).
.options reltol=1e-4

.control
save all @m.xb.xmn.msky130_fd_pr__nfet_01v8[id] @m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[id]

* reference run, no step
tran 0.5n 3.2u 0 1n
let ib = @m.xb.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran ib_p_ref find ib at=1100n
meas tran ib_m_ref find ib at=2700n
meas tran vcop_ref find v(vcop) at=1100n
set plot_ref = $curplot

* 1 mV on VDDA once A holds, read 600 ns later
alter @vstep[pwl] = [ 0 0 500n 0 501n 1m 1.2u 1m 1.201u 0 2.1u 0 2.101u 1m 2.8u 1m 2.801u 0 ]
tran 0.5n 3.2u 0 1n
let ib = @m.xb.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran ib_p_vdda find ib at=1100n
meas tran ib_m_vdda find ib at=2700n
let vdda_p_lsb = (ib_p_vdda - {$plot_ref}.ib_p_ref) / 39.0625n
let vdda_m_lsb = (ib_m_vdda - {$plot_ref}.ib_m_ref) / 39.0625n
print vdda_p_lsb vdda_m_lsb

* 20 uA more rail load once A holds, read 600 ns later
alter @vstep[pwl] = [ 0 0 1 0 ]
alter @iload[pwl] = [ 0 0 500n 0 510n 20u 1.2u 20u 1.21u 0 2.1u 0 2.11u 20u 2.8u 20u 2.81u 0 ]
tran 0.5n 3.2u 0 1n
let ib = @m.xb.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran ib_p_load find ib at=1100n
meas tran ib_m_load find ib at=2700n
meas tran vcop_load find v(vcop) at=1100n
let load_p_lsb = (ib_p_load - {$plot_ref}.ib_p_ref) / 39.0625n
let load_m_lsb = (ib_m_load - {$plot_ref}.ib_m_ref) / 39.0625n
let vcop_droop_mv = 1000 * ({$plot_ref}.vcop_ref - vcop_load)
print load_p_lsb load_m_lsb vcop_droop_mv
.endc
