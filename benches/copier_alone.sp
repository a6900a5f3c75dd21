camber_copier alone: quiescent current while sampling zero input

* supplies
VDDA vdda 0 {vdd}
VSSA vssa 0 0

* extra memory capacitance off, as in bit cycles 2 to 9
VWIDE wide 0 0

* rail and booster references at the bias block's values for this corner
VCOP vcop 0 {vcop}
VBN vbn 0 {vbn}
VBP vbp 0 {vbp}
VWELL vwell 0 {vdd}

* booster tail gates from diodes like the bias block's, at half a tail's current
IBP bp 0 1.5u
XDBP bp bp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBN vdda bn 1.5u
XDBN bn bn vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copier under test, sampling with no input
XDUT x s wide vbn vbp vcop vwell bn bp vdda vssa camber_copier
VS s 0 {vdd}

.control
set num_threads=1
save i(vcop) v(x)
tran 2n 2u
meas tran j avg i(vcop) from=1.5u to=2u
meas tran x_v avg v(x) from=1.5u to=2u
let copier_j_ua = -1e6 * j
let copier_x_v = x_v
print copier_j_ua copier_x_v
.endc
.end
