camber_reference source and sink against the bench Iref

* supplies, with the reference on its own ammeter
vdda vdda 0 {vdd}
vrefsup vdda vdda_ref 0

* bench reference with its shunt, measured at the pin
ibench 0 nbench 20u
rbench nbench 0 10meg
cbench nbench 0 0.5p
vmeas nbench iref 0

* power-down, released at 0.5 us
vpd pdsrc 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pdsrc pd 1k

* steering enables: the sink to X and the source to DUMP, or the other way round
.param sink_on=1
vsnk snksrc 0 {sink_on*vdd}
rsnk snksrc snk 1k
vsnkd snkdsrc 0 {(1-sink_on)*vdd}
rsnkd snkdsrc snkd 1k
vsrc srcsrc 0 {(1-sink_on)*vdd}
rsrc srcsrc src 1k
vsrcd srcdsrc 0 {sink_on*vdd}
rsrcd srcdsrc srcd 1k

* copier node held by an ideal source, so the reference is judged alone
vx x 0 0.55

* bias block with its dump node; the reference's dump current is read on vdump
* The DC sweeps keep the bias block powered down and the copier unpowered, because they slow every
* DC point several times over; the bias block follows PD in the transient.
.param bias_off=0
vpdbias pdbsrc 0 dc {bias_off*vdd} pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpdbias pdbsrc pdbias 1k
xbias irefn pdbias vdda vbn vbp vcop vwell bn bp dump vdda 0 camber_bias
vdump dump_ref dump 0

* a sampling copier at full-scale input of either sign, for the node range
.param icopy=20u
.param copier_on=1
vcopsup vdda_copy 0 {copier_on*vdd}
icopy 0 node {icopy}
rcopy node 0 10meg
vsample sample 0 {copier_on*vdd}
xcopy node sample 0 vbn vbp vcop vwellcopy bn bp vdda_copy 0 camber_copier
xwellcopy vwellcopy vcop vdda vdda 0 camber_well

* a long NMOS at the reference's current density, for VtN
ivt 0 vt 2u
xvt vt vt 0 0 sky130_fd_pr__nfet_01v8 W=15 L=20 ad=4.35 as=4.35 pd=30.58 ps=30.58

* estimated wiring
cwrn irefn 0 20f
cwx x 0 30f
cwdu dump 0 30f

xdut x dump_ref src srcd snk snkd iref irefn pd vdda_ref 0 camber_reference

* Tight tolerances, because the wake-up is judged to 0.1 %
.options reltol=1e-5 abstol=1e-13

.control
set num_threads=1

* find the copier node range and the long NMOS threshold
* A copier sourcing full scale can pull its node below VtN - 50 mV (fast_hot), so the range
* starts at the lower of the two.
op
let node_high = v(node)
set node_high = $&node_high
let vtn = @m.xvt.msky130_fd_pr__nfet_01v8[vth]
set vtn = $&vtn
alterparam icopy=-20u
reset
op
let node_low_v = v(node)
let node_high_v = $node_high
let vtn_v = $vtn
let x_low = vtn_v - 0.05
if node_low_v < x_low
  let x_low = node_low_v
end
set x_low = $&x_low
let x_low_v = x_low
echo "node_high_v = $&node_high_v"
echo "node_low_v = $&node_low_v"
echo "vtn_v = $&vtn_v"
echo "x_low_v = $&x_low_v"

* sweep X down from the top of the range with the sink on
echo "sweeping X with the sink on"
alterparam icopy=0
alterparam copier_on=0
alterparam bias_off=1
reset
dc vx $node_high 0.15 -0.01
let isink = -i(vx)
let ipin = i(vmeas)
let sink_top = isink[0]
set sink_top = $&sink_top
let sink_drift = abs(isink/sink_top - 1)
let compliance = 10
meas dc compliance when sink_drift=1e-3 rise=1
let sink_compliance_mv = 1000*compliance
echo "sink_compliance_mv = $&sink_compliance_mv"

* take the worst sink error over the node range
let in_range = v(x) ge $x_low
let sink_err = in_range*100*(isink/ipin - 1)
let sink_err_pct = vecmin(sink_err)
if abs(vecmax(sink_err)) > abs(sink_err_pct)
  let sink_err_pct = vecmax(sink_err)
end
echo "sink_err_pct = $&sink_err_pct"

* sweep X over the range with the source on
echo "sweeping X with the source on"
alterparam sink_on=0
reset
dc vx $node_high $x_low -0.02
let isource = i(vx)
let ipin = i(vmeas)
let src_err = 100*(isource/ipin - 1)
let src_err_pct = vecmin(src_err)
if abs(vecmax(src_err)) > abs(src_err_pct)
  let src_err_pct = vecmax(src_err)
end
echo "src_err_pct = $&src_err_pct"

* compare source and sink at the top of the node range, where both sweeps start
let src_minus_sink_pct = 100*(isource[0] - $sink_top)/ipin[0]
echo "src_minus_sink_pct = $&src_minus_sink_pct"

* bias points and the reference's own supply current, with the sink on X and the source on DUMP
alterparam sink_on=1
alterparam bias_off=0
reset
op
let dump_v = v(dump)
let ivdda_ua = 1e6*i(vrefsup)
let vcn_v = v(xdut.vcn)
let vcp_v = v(xdut.vcp)
let irefn_v = v(irefn)
let input_vds_mv = 1000*v(xdut.ni)
echo "dump_v = $&dump_v"
echo "ivdda_ua = $&ivdda_ua"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
echo "irefn_v = $&irefn_v"
echo "input_vds_mv = $&input_vds_mv"

* power down, then release
* The first step 3 after release starts 34 clocks after it at the earliest (3.4 us at 10 MHz),
* so both currents are judged at 3.9 us, against their own values 6 us after release.
echo "running power-down and release"
save i(vrefsup) i(vx) i(vdump)
tran 5n 6.8u
let ipd = -1
meas tran ipd avg i(vrefsup) from=0.3u to=0.5u
let ipd_ua = 1e6*ipd
echo "ipd_ua = $&ipd_ua"
let sink_use = 1
let source_use = 1
let sink_late = 1
let source_late = -1
meas tran sink_use find i(vx) at=3.9u
meas tran source_use find i(vdump) at=3.9u
meas tran sink_late find i(vx) at=6.5u
meas tran source_late find i(vdump) at=6.5u
let wake_sink_pct = 100*(sink_use/sink_late - 1)
let wake_source_pct = 100*(source_use/source_late - 1)
echo "wake_sink_pct = $&wake_sink_pct"
echo "wake_source_pct = $&wake_source_pct"

* settling times to 0.1 %, from release
set sink_late = $&sink_late
set source_late = $&source_late
let sink_wake_drift = abs(i(vx)/$sink_late - 1)
let source_wake_drift = abs(i(vdump)/$source_late - 1)
let sink_settled_at = 10
let source_settled_at = 10
meas tran sink_settled_at when sink_wake_drift=1e-3 fall=last
meas tran source_settled_at when source_wake_drift=1e-3 fall=last
let sink_settle_us = 1e6*(sink_settled_at - 0.5u)
let source_settle_us = 1e6*(source_settled_at - 0.5u)
echo "sink_settle_us = $&sink_settle_us"
echo "source_settle_us = $&source_settle_us"
.endc
.end
