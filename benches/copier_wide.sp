camber-copier copier with its extra capacitance: acquisition after a full-scale input step, and two-clock steps
.param t_cycle=600n

.include copier_pair.inc

IINB 0 iin_src AC 1 DC 0

.control
* Retime the pair for five-clock acquisition and two-clock steps, with the extra capacitance on every copier.
* Each cycle is 1400 ns: A samples the input for 700 ns, then holds into B, which samples for 400 ns.
* The input is -20 uA for the operating point, then +20 uA and -20 uA, so A acquires after a full-scale step twice.
op
set high = $&v(vdda)
alter vwide dc = $high
alter @iinb[pwl] = [ 0 -20u 1350n -20u 1360n 20u 2750n 20u 2760n -20u ]
alter @vsa[pulse] = [ $high 0 700n 0.2n 0.2n 699.6n 1400n ]
alter @vsh[pulse] = [ $high 0 700n 0.2n 0.2n 699.6n 1400n ]
alter @vein[pulse] = [ $high 0 704n 0.2n 0.2n 695.6n 1400n ]
alter @veind[pulse] = [ 0 $high 702n 0.2n 0.2n 697.6n 1400n ]
alter @vta[pulse] = [ 0 $high 706n 0.2n 0.2n 400n 1400n ]
alter @vth[pulse] = [ 0 $high 706n 0.2n 0.2n 400n 1400n ]
alter @vsb[pulse] = [ $high 0 1104n 0.2n 0.2n 100n 1400n ]
save all @m.xa.xmn.msky130_fd_pr__nfet_01v8[id] @m.xa.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xb.xmn.msky130_fd_pr__nfet_01v8[id] @m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.2n 4.2u 0 1n

* acquisition: A's memorised current 491 ns after the input switch makes, against 695 ns
let ia = @m.xa.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xa.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran acq_early_p find ia at=1891n
meas tran acq_late_p find ia at=2095n
meas tran acq_early_m find ia at=3291n
meas tran acq_late_m find ia at=3495n
let acquire_p_lsb = (acq_early_p - acq_late_p) / 39.0625n
let acquire_m_lsb = (acq_early_m - acq_late_m) / 39.0625n
print acquire_p_lsb acquire_m_lsb

* two-clock step: B against what A and H feed it, 186.5 ns after the transfer makes, against 394 ns
let ib = @m.xb.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xb.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
let fed = ib + ia
meas tran fed_early_m find fed at=892.5n
meas tran fed_late_m find fed at=1100n
meas tran fed_early_p find fed at=2292.5n
meas tran fed_late_p find fed at=2500n
let settle_p_lsb = (fed_early_p - fed_late_p) / 39.0625n
let settle_m_lsb = (fed_early_m - fed_late_m) / 39.0625n
print settle_p_lsb settle_m_lsb
.endc
