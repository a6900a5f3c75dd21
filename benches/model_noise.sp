camber-copier model: sampled noise of a transfer over the held current range
.param t_cycle=600n

.include $ROOT/benches/copier_pair.inc

IINB 0 iin_src AC 1 DC 0

.control
set num_threads=1

* Hold the enables at this corner's supply: A samples, then holds into B
op
set high = $&v(vdda)
foreach held -20u -15u -10u -5u 0 5u 10u 15u 20u
  alter @vsa[pulse] = [ $high $high 0 1n 1n 1 2 ]
  alter @vein[pulse] = [ $high $high 0 1n 1n 1 2 ]
  alter @veind[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @vta[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @vsb[pulse] = [ $high $high 0 1n 1n 1 2 ]
  alter @vsh[pulse] = [ $high $high 0 1n 1n 1 2 ]
  alter @vth[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter iinb dc = $held
  alter rkn = 1e15
  alter rkp = 1e15
  op
  set gate_n = $&v(gna)
  set gate_p = $&v(gpa)

  * Tie A's gates to their sampled voltages, then hold into B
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
.endc
.end
