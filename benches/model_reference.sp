camber-copier model: reference source and sink over the copier node's range

* supplies, and the bench reference measured at the pin
vdda vdda 0 {vdd}
ibench 0 nbench 20u
rbench nbench 0 10meg
cbench nbench 0 0.5p
vmeas nbench iref 0
vpd pd 0 0

* steering: the sink to X and the source to DUMP, or the other way round
.param sink_on=1
vsnk snk 0 {sink_on*vdd}
vsnkd snkd 0 {(1-sink_on)*vdd}
vsrc src 0 {(1-sink_on)*vdd}
vsrcd srcd 0 {sink_on*vdd}

* bias block with its dump node, and X held by a swept source
xbias irefn pd vdda vbn vbp vcop vwell bn bp dump vdda 0 camber_bias
vx x 0 0.6

* estimated wiring
cwrn irefn 0 20f
cwx x 0 30f
cwdu dump 0 30f

xdut x dump src srcd snk snkd iref irefn pd vdda 0 camber_reference

.options reltol=1e-5 abstol=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep X over every node voltage that a sampling copier can set, sink on, then source on
dc vx 0.2 1.4 0.02
let sink = -i(vx)
let pin = i(vmeas)
wrdata model_sink.txt sink pin
alterparam sink_on=0
reset
dc vx 0.2 1.4 0.02
let source = i(vx)
let pin = i(vmeas)
wrdata model_source.txt source pin
.endc
.end
