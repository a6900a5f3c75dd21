camber-copier model: sampled noise of each kind of transfer over the sampled current range

* supplies and bench reference
VDDA vdda 0 {vdd}
VSSA vssa 0 0
IREFB 0 iref_src 20u
RREFB iref_src 0 10meg
CREFB iref_src 0 0.5p
VIREF iref_src iref 0
VPD pd 0 0

* extra memory capacitance of all three copiers, set by the control section
VWIDE wide 0 0

* bias and rail
XBIAS irefn pd vdda vbn vbp vcop vwell bn bp dump vdda vssa camber_bias

* reference on copier 3's node, steered to the dump node until step 3
XREF x3 dump src srcd snk snkd iref irefn pd vdda vssa camber_reference
VSRC src 0 0
VSRCD srcd 0 {vdd}
VSNK snk 0 0
VSNKD snkd 0 {vdd}

* the three copiers, opened at their gates for the keepers and probes
* The keepers only define the operating point of a holding copier; they are open while it samples.
* In hold they are 100 MOhm, not 1 GOhm, because at fast_hot the sample switches' leakage across 1 GOhm moved
* each held current by about 0.8 uA. Their corner with the memory capacitance is still under 2 kHz.
XC1 x1 s1 wide vbn vbp vcop vwell1 bn bp vdda vssa dn1 dn1 dp1 dp1 gn1 gp1 camber_copier_open
XC2 x2 s2 wide vbn vbp vcop vwell2 bn bp vdda vssa dn2 dn2 dp2 dp2 gn2 gp2 camber_copier_open
XC3 x3 s3 wide vbn vbp vcop vwell3 bn bp vdda vssa dn3 dn3 dp3 dp3 gn3 gp3 camber_copier_open
XW1 vwell1 vcop vdda vdda vssa camber_well
XW2 vwell2 vcop vdda vdda vssa camber_well
XW3 vwell3 vcop vdda vdda vssa camber_well
RKN1 gn1 keep_n1 1e15 noisy=0
VKN1 keep_n1 0 0
RKP1 gp1 keep_p1 1e15 noisy=0
VKP1 keep_p1 0 0
RKN2 gn2 keep_n2 1e15 noisy=0
VKN2 keep_n2 0 0
RKP2 gp2 keep_p2 1e15 noisy=0
VKP2 keep_p2 0 0
RKN3 gn3 keep_n3 1e15 noisy=0
VKN3 keep_n3 0 0
RKP3 gp3 keep_p3 1e15 noisy=0
VKP3 keep_p3 0 0
VS1 s1 0 {vdd}
VS2 s2 0 {vdd}
VS3 s3 0 {vdd}

* transfer and input switches, as in camber_core
XT13 x1 x3 t13 vdda vssa camber_switch
XT23 x2 x3 t23 vdda vssa camber_switch
XIN3 iin x3 in3 vdda vssa camber_switch
XIND iin dump ind vdda vssa camber_switch
VT13 t13 0 0
VT23 t23 0 0
VIN3 in3 0 {vdd}
VIND ind 0 0

* estimated wiring, as in camber_core
CWX1 x1 vssa 24f
CWX2 x2 vssa 22f
CWX3 x3 vssa 30f
CWIN iin vssa 24f
CWDU dump vssa 30f

* input path with the bench impedance of the converter bench (the input source IINB is the deck's own)
IINB 0 iin_src AC 1 DC 0
RINB iin_src 0 10meg
CINB iin_src 0 0.5p
VIIN iin_src iin 0

* Set what a holding copier sampled with these sources. They are zero, so open and silent, in every noise run.
IH1 0 x1 DC 0
IH2 0 x2 DC 0
IH3 0 x3 DC 0

* Each noise line also gives the current that the sampler's memory devices take, to check the sign.
* noise probes: the current a copier would hold, gm_n v(GN) + gm_p v(GP, VCOP), on a noiseless 1 Ohm
* The PMOS side is read against VCOP, because its memory capacitor holds the gate to the rail.
GN1 0 held_1 gn1 0 0
GP1 0 held_1 gp1 vcop 0
RH1 held_1 0 1 noisy=0
GN3 0 held_3 gn3 0 0
GP3 0 held_3 gp3 vcop 0
RH3 held_3 0 1 noisy=0

.control
set num_threads=1
op
set high = $&v(vdda)

* acquisition: copier 3 samples the input through the input switch, extra capacitance on
echo "model noise: acquisition"
alter vwide dc = $high
foreach sampled -20u -15u -10u -5u 0 5u 10u 15u 20u
  alter iinb dc = $sampled
  op
  let taken = @m.xc3.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xc3.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
  alter @gn3[gain] = $&@m.xc3.xmn.msky130_fd_pr__nfet_01v8[gm]
  alter @gp3[gain] = $&@m.xc3.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
  set taken = $&taken
  noise v(held_3) iinb dec 10 100k 10g
  let noise_na = 1e9 * onoise_total
  echo noise_na acquire wide $sampled $&noise_na $taken
end
alter iinb dc = 0
alter vin3 dc = 0
alter vind dc = $high

* steps 1 and 2: copier 3 holds the negated current and copier 1 samples it through its transfer switch
foreach wide 1 0
  let level = $wide * $high
  alter vwide dc = $&level
  if $wide = 1
    set state = wide
  else
    set state = narrow
  end
  echo "model noise: steps 1 and 2, $state"
  foreach sampled -20u -15u -10u -5u 0 5u 10u 15u 20u
    alter vs3 dc = $high
    alter vt13 dc = 0
    alter rkn3 = 1e15
    alter rkp3 = 1e15
    let held = -$sampled
    alter ih3 dc = $&held
    op
    alter vkn3 dc = $&v(gn3)
    alter vkp3 dc = $&v(gp3)
    alter rkn3 = 1e8
    alter rkp3 = 1e8
    alter vs3 dc = 0
    alter ih3 dc = 0
    alter vt13 dc = $high
    op
    let taken = @m.xc1.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xc1.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
    alter @gn1[gain] = $&@m.xc1.xmn.msky130_fd_pr__nfet_01v8[gm]
    alter @gp1[gain] = $&@m.xc1.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
    set taken = $&taken
  noise v(held_1) iinb dec 10 100k 10g
    let noise_na = 1e9 * onoise_total
    echo noise_na step $state $sampled $&noise_na $taken
  end
end
alter vs3 dc = $high
alter vt13 dc = 0
alter rkn3 = 1e15
alter rkp3 = 1e15

* step 3: copiers 1 and 2 hold equal currents into copier 3 through their transfer switches, with the reference
* on the node. The sink goes with negative held currents and the source with positive ones, as the bit sets them,
* so each sampled current is met once with each.
foreach wide 1 0
  let level = $wide * $high
  alter vwide dc = $&level
  if $wide = 1
    set state = wide
  else
    set state = narrow
  end
  foreach sink 1 0
    if $sink = 1
      set branch = sink
    else
      set branch = source
    end
    echo "model noise: step 3, $state, reference $branch"
    foreach sampled -20u -15u -10u -5u 0 5u 10u 15u 20u
      alter vs1 dc = $high
      alter vs2 dc = $high
      alter vt13 dc = 0
      alter vt23 dc = 0
      alter vsnk dc = 0
      alter vsnkd dc = $high
      alter vsrc dc = 0
      alter vsrcd dc = $high
      alter rkn1 = 1e15
      alter rkp1 = 1e15
      alter rkn2 = 1e15
      alter rkp2 = 1e15
      let held = (1 - $sink) * (20u - $sampled) / 2 - $sink * ($sampled + 20u) / 2
      alter ih1 dc = $&held
      alter ih2 dc = $&held
      op
      alter vkn1 dc = $&v(gn1)
      alter vkp1 dc = $&v(gp1)
      alter vkn2 dc = $&v(gn2)
      alter vkp2 dc = $&v(gp2)
      alter rkn1 = 1e8
      alter rkp1 = 1e8
      alter rkn2 = 1e8
      alter rkp2 = 1e8
      alter vs1 dc = 0
      alter vs2 dc = 0
      alter ih1 dc = 0
      alter ih2 dc = 0
      alter vt13 dc = $high
      alter vt23 dc = $high
      let level = $sink * $high
      alter vsnk dc = $&level
      alter vsrcd dc = $&level
      let level = (1 - $sink) * $high
      alter vsnkd dc = $&level
      alter vsrc dc = $&level
      op
      let taken = @m.xc3.xmn.msky130_fd_pr__nfet_01v8[id] - @m.xc3.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
      alter @gn3[gain] = $&@m.xc3.xmn.msky130_fd_pr__nfet_01v8[gm]
      alter @gp3[gain] = $&@m.xc3.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
      set taken = $&taken
  noise v(held_3) iinb dec 10 100k 10g
      let noise_na = 1e9 * onoise_total
      echo noise_na step3_$branch $state $sampled $&noise_na $taken
    end
  end
end
.endc
.end
