camber_reference alone: sink and source against the bench Iref at the quiescent copier node

* supply
vdda vdda 0 {vdd}

* bench reference with its shunt, measured at the pin
ibench 0 nbench 20u
rbench nbench 0 10meg
vmeas nbench iref 0

* steering: the sink to X and the source to DUMP, then the other way round
.param sink_on=1
vpd pd 0 0
vsnk snk 0 {sink_on*vdd}
vsnkd snkd 0 {(1-sink_on)*vdd}
vsrc src 0 {(1-sink_on)*vdd}
vsrcd srcd 0 {sink_on*vdd}

* copier node and dump node at the copier's quiescent voltage
vx x 0 0.55
vdump dump 0 0.55

xdut x dump src srcd snk snkd iref irefn pd vdda 0 camber_reference

.control
set num_threads=1
op
let sink_err_pct = 100*(-i(vx)/i(vmeas) - 1)
echo "sink_err_pct = $&sink_err_pct"
alterparam sink_on=0
reset
op
let src_err_pct = 100*(i(vx)/i(vmeas) - 1)
echo "src_err_pct = $&src_err_pct"
.endc
.end
