camber_reference source and sink against the bench Iref

* supply
vdda vdda 0 {vdd}

* bench reference with its shunt, measured at the pin
ibench 0 nbench 20u
rbench nbench 0 10meg
cbench nbench 0 0.5p
vmeas nbench iref 0

* power-down and steering enables
.param sink_on=1
vpd pdsrc 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd pdsrc pd 1k
vsnk snksrc 0 {sink_on*vdd}
rsnk snksrc snk 1k
vsnkd snkdsrc 0 {(1-sink_on)*vdd}
rsnkd snkdsrc snkd 1k
vsrc srcsrc 0 {(1-sink_on)*vdd}
rsrc srcsrc src 1k
vsrcd srcdsrc 0 {sink_on*vdd}
rsrcd srcdsrc srcd 1k

* copier node and dump node
* Hold DUMP with an ideal source, so the reference is judged alone
vx x 0 0.55
vdump dump 0 0.55

* bias block mirror gates, estimated
cirefn irefn 0 5p

xdut x dump src srcd snk snkd iref irefn pd vdda 0 camber_reference

.control
set num_threads=1

* measure the sink over a wide sweep of X
echo "sweeping X with the sink on"
dc vx 0.1 0.85 0.002
let ipin = i(vmeas)
let isink = -i(vx)
meas dc isink_07 find isink at=0.7
meas dc isink_055 find isink at=0.55
set isink_settled = "$&isink_055"
let drift = abs(isink/isink_07 - 1)
meas dc sink_compliance when drift=1e-3 fall=last
let sink_compliance_mv = 1000*sink_compliance
echo "sink_compliance_mv = $&sink_compliance_mv"

* take the worst sink error from VtN - 50 mV up
dc vx 0.40 0.85 0.005
let sink_err = 100*(-i(vx)/i(vmeas) - 1)
let err_high = vecmax(sink_err)
let err_low = vecmin(sink_err)
let sink_err_pct = err_low
if abs(err_high) > abs(err_low)
  let sink_err_pct = err_high
end
echo "sink_err_pct = $&sink_err_pct"

* sweep X with the source on
echo "sweeping X with the source on"
alterparam sink_on=0
reset
dc vx 0.40 0.85 0.005
let src_err = 100*(i(vx)/i(vmeas) - 1)
let err_high = vecmax(src_err)
let err_low = vecmin(src_err)
let src_err_pct = err_low
if abs(err_high) > abs(err_low)
  let src_err_pct = err_high
end
let src_err_lowx_pct = src_err[0]
echo "src_err_pct = $&src_err_pct"
echo "src_err_lowx_pct = $&src_err_lowx_pct"

* compare source and sink at the quiescent node
meas dc isrc_055 find i(vx) at=0.55
let src_minus_sink_pct = 100*(isrc_055 - $isink_settled)/i(vmeas)[0]
echo "src_minus_sink_pct = $&src_minus_sink_pct"

* record bias points and the supply with the source on
op
let ivdda_ua = -1e6*i(vdda)
let irefn_v = v(irefn)
let input_vds_mv = 1000*v(xdut.ni)
let vcn_v = v(xdut.vcn)
let vcp_v = v(xdut.vcp)
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
echo "ivdda_ua = $&ivdda_ua"
echo "irefn_v = $&irefn_v"
echo "input_vds_mv = $&input_vds_mv"

* power down, then release with the sink on
echo "running power-down and release"
alterparam sink_on=1
reset
save i(vdda) i(vx) i(vmeas) v(pd)
tran 5n 8u
meas tran ipd avg i(vdda) from=1.5u to=2u
let ipd_ua = -1e6*ipd
echo "ipd_ua = $&ipd_ua"
let wake_drift = abs(-i(vx)/$isink_settled - 1)
meas tran sink_settled when wake_drift=1e-3 fall=last
let sink_settle_us = 1e6*(sink_settled - 2e-6)
echo "sink_settle_us = $&sink_settle_us"
.endc
.end
