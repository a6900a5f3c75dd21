camber-copier model: input-referred noise of the comparator's front ends at copier 1's node

* supplies and bench reference
VDDA vdda 0 {vdd}
VSSA vssa 0 0
IREFB 0 iref_src 20u
RREFB iref_src 0 10meg
CREFB iref_src 0 0.5p
VIREF iref_src iref 0
VPD pd 0 0

* bias block and reference, both references steered to the dump node
XBIAS irefn pd vdda vbn vbp vcop vwell bn bp dump vdda vssa camber_bias
XREF dump dump vssa vdda vssa vdda iref irefn pd vdda vssa camber_reference

* copier 1's node in hold, as in the comparator bench, with a silent source for its held current
* The 1 GOhm only sets the node's operating point.
IHOLD 0 x DC 0 AC 1
CHOLD x vssa 70f
RHOLD x dump 1G noisy=0

* transfer switch and comparator as in step 2, with the strobe low
XT1C x cin en vdda vssa camber_switch
CWIN cin vssa 10f
VEN en 0 {vdd}
VSTROBE strobe 0 0
XDUT cin en strobe bit vcop vdda vssa camber_comparator

.control
set num_threads=1
op

* transresistance from the node to the latch inputs, well inside the front ends' band
ac lin 1 1k 1k
let transresistance = abs(v(xdut.sig) - v(xdut.ref))
set transresistance = $&transresistance

* Start at 100 Hz, because nothing cancels the front ends' low-frequency noise and a record lasts milliseconds.
noise v(xdut.sig, xdut.ref) ihold dec 10 100 10g
let noise_na = 1e9 * onoise_total / $transresistance
let transresistance_kohm = $transresistance / 1e3
echo transresistance_kohm = $&transresistance_kohm
echo noise_comparator_na = $&noise_na
.endc
.end
