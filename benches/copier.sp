camber-copier copier: sample, hold and settle at full scale with real neighbours
.param t_cycle=600n

.include copier_pair.inc

* input: +20 uA in the first cycle, -20 uA in the second
IINB 0 iin_src AC 1 PWL(0 20u {t_cycle - 50n} 20u {t_cycle - 40n} -20u)

.control
save all @m.xa.xmn.msky130_fd_pr__nfet_01v8[vdsat] @m.xa.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xa.xmnc.msky130_fd_pr__nfet_01v8[vdsat] @m.xa.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xb.xmn.msky130_fd_pr__nfet_01v8[vdsat] @m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xb.xmnc.msky130_fd_pr__nfet_01v8[vdsat] @m.xb.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xb.xmn.msky130_fd_pr__nfet_01v8[id] @m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xa.xmn.msky130_fd_pr__nfet_01v8[id] @m.xa.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.2n 1.2u 0 1n

* saturation margin of every memory and cascode device, sample and hold
let margin_a_n = v(dna) - abs(@m.xa.xmn.msky130_fd_pr__nfet_01v8[vdsat])
let margin_a_nc = v(xa) - v(dna) - abs(@m.xa.xmnc.msky130_fd_pr__nfet_01v8[vdsat])
let margin_a_p = v(vcop) - v(dpa) - abs(@m.xa.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_a_pc = v(dpa) - v(xa) - abs(@m.xa.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_b_n = v(dnb) - abs(@m.xb.xmn.msky130_fd_pr__nfet_01v8[vdsat])
let margin_b_nc = v(xb) - v(dnb) - abs(@m.xb.xmnc.msky130_fd_pr__nfet_01v8[vdsat])
let margin_b_p = v(vcop) - v(dpb) - abs(@m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_b_pc = v(dpb) - v(xb) - abs(@m.xb.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
* Each window's least margin of each device of A and B is printed; tools/copier_figures.py takes the least of all.
meas tran sample_n_p_a min margin_a_n from=150n to=199n
meas tran sample_n_p_b min margin_b_n from=150n to=199n
meas tran sample_nc_p_a min margin_a_nc from=150n to=199n
meas tran sample_nc_p_b min margin_b_nc from=150n to=199n
meas tran hold_n_p_a min margin_a_n from=250n to=500n
meas tran hold_n_p_b min margin_b_n from=250n to=500n
meas tran hold_nc_p_a min margin_a_nc from=250n to=500n
meas tran hold_nc_p_b min margin_b_nc from=250n to=500n
meas tran sample_p_m_a min margin_a_p from=750n to=799n
meas tran sample_p_m_b min margin_b_p from=750n to=799n
meas tran sample_pc_m_a min margin_a_pc from=750n to=799n
meas tran sample_pc_m_b min margin_b_pc from=750n to=799n
meas tran hold_p_m_a min margin_a_p from=850n to=1100n
meas tran hold_p_m_b min margin_b_p from=850n to=1100n
meas tran hold_pc_m_a min margin_a_pc from=850n to=1100n
meas tran hold_pc_m_b min margin_b_pc from=850n to=1100n

* transfer error of A at full scale, read as the current B samples
let ib = @m.xb.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran iin_p avg i(viin) from=100n to=190n
meas tran iin_m avg i(viin) from=700n to=790n
meas tran ib_p find ib at=500n
meas tran ib_m find ib at=1100n
let transfer_p_lsb = (ib_p + iin_p) / 39.0625n
let transfer_m_lsb = (ib_m + iin_m) / 39.0625n
print transfer_p_lsb transfer_m_lsb

* settling in step 3: B's memorised current 86.5 ns after the transfer makes, against 294 ns
* A's own droop over that time is taken out, so the figure is B's error against what A feeds it.
let ia = @m.xa.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xa.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
let fed = ib + ia
meas tran fed_early_p find fed at=292.5n
meas tran fed_late_p find fed at=500n
meas tran fed_early_m find fed at=892.5n
meas tran fed_late_m find fed at=1100n
let settle_p_lsb = (fed_early_p - fed_late_p) / 39.0625n
let settle_m_lsb = (fed_early_m - fed_late_m) / 39.0625n
print settle_p_lsb settle_m_lsb

* droop of A's held current over the same 203 ns
meas tran ia_early_p find ia at=297n
meas tran ia_late_p find ia at=500n
meas tran ia_early_m find ia at=897n
meas tran ia_late_m find ia at=1100n
let droop_p_lsb = (ia_late_p - ia_early_p) / 39.0625n
let droop_m_lsb = (ia_late_m - ia_early_m) / 39.0625n
print droop_p_lsb droop_m_lsb
meas tran vcop_v find v(vcop) at=190n
meas tran vbn_v find v(vbn) at=190n
meas tran vbp_v find v(vbp) at=190n

* sampled noise, estimated from .noise: the held current's noise in sample, then in hold into B,
* at held currents of -20, 0 and +20 uA, because the class AB pair's gm grows with the residue
* Enables are driven to this corner's supply, read from the transient.
meas tran supply find v(vdda) at=10n
set high = $&supply
foreach held -20u 0 20u
  alter @vsa[pulse] = [ $high $high 0 1n 1n 1 2 ]
  alter @vein[pulse] = [ $high $high 0 1n 1n 1 2 ]
  alter @veind[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @vta[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @vsb[pulse] = [ $high $high 0 1n 1n 1 2 ]
  alter @vsh[pulse] = [ $high $high 0 1n 1n 1 2 ]
  alter @vth[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @iinb[pwl] = [ 0 $held 1 $held ]
  alter rkn = 1e15
  alter rkp = 1e15
  op
  set gate_n = $&v(gna)
  set gate_p = $&v(gpa)
  alter @gna[gain] = $&@m.xa.xmn.msky130_fd_pr__nfet_01v8[gm]
  alter @gpa[gain] = $&@m.xa.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
  noise v(held_a) iinb dec 10 100k 10g
  let noise_sample_na = 1e9 * onoise_total
  echo held current $held A
  print noise_sample_na

  alter vkn dc = $gate_n
  alter vkp dc = $gate_p
  alter rkn = 1e9
  alter rkp = 1e9
  alter @vsa[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @vein[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @veind[pulse] = [ $high $high 0 1n 1n 1 2 ]
  alter @vta[pulse] = [ $high $high 0 1n 1n 1 2 ]
  op
  alter @gnb[gain] = $&@m.xb.xmn.msky130_fd_pr__nfet_01v8[gm]
  alter @gpb[gain] = $&@m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
  noise v(held_b) iinb dec 10 100k 10g
  let noise_hold_na = 1e9 * onoise_total
  echo noise_hold_na $held $&noise_hold_na
end
* tools/copier_figures.py takes the worst of the three as noise_lsb.
.endc
