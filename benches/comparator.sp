camber_comparator decision, input excursion and supply current

.param ihalf = 19.53n
.param iquarter = 9.766n
.param ifull = 22u

* supplies and bench reference
VDDA vdda 0 {vdd}
VDDS vdds 0 {vdd}
VDDC vddc 0 {vdd}
IREFB 0 iref_src 20u
RREFB iref_src 0 10meg
CREFB iref_src 0 0.5p
VIREF iref_src iref 0
VPD pd 0 0

* bias block and reference, both references steered to the dump node
* DUMP sits at the copier's quiescent node voltage, so the holding copier is referred to it.
XBIAS irefn pd vdda vbn vbp vcop vwell bn bp dump vdda 0 camber_bias
XREF dump dump 0 vdda 0 vdda iref irefn pd vdda 0 camber_reference
VCOPSENSE vcop vcop_comparator 0

* holding copier
IHOLD 0 x PWL(0 0 200n 0 201n {ihalf} 304n {ihalf} 305n 0
+ 600n 0 601n {-ihalf} 704n {-ihalf} 705n 0
+ 1000n 0 1001n {ifull} 1104n {ifull} 1105n 0
+ 1400n 0 1401n {-ihalf} 1504n {-ihalf} 1505n 0
+ 1800n 0 1801n {-ifull} 1904n {-ifull} 1905n 0
+ 2200n 0 2201n {ihalf} 2304n {ihalf} 2305n 0
+ 2600n 0 2601n {iquarter} 2704n {iquarter} 2705n 0
+ 3000n 0 3001n {-iquarter} 3104n {-iquarter} 3105n 0
+ 3400n 0 3401n {-iquarter} 3504n {-iquarter} 3505n 0
+ 3800n 0 3801n {iquarter} 3904n {iquarter} 3905n 0)
* Load the node like copier 1 in the core: 50 fF at X in hold (a 1 uA step into a holding copier), 20 fF of wire
CHOLD x 0 70f
CWIN in 0 10f
RHOLD x dump 1G

* Hold the copier node where sampling leaves it (6 kOhm times its coming current, opposing it) until 2 ns before the transfer makes.
EPRESET node 0 dump 0 1
VPRESET preset node PWL(0 0 105n 0 106n {-6k*ihalf}
+ 505n {-6k*ihalf} 506n {6k*ihalf}
+ 905n {6k*ihalf} 906n {-6k*ifull}
+ 1305n {-6k*ifull} 1306n {6k*ihalf}
+ 1705n {6k*ihalf} 1706n {6k*ifull}
+ 2105n {6k*ifull} 2106n {-6k*ihalf}
+ 2505n {-6k*ihalf} 2506n {-6k*iquarter}
+ 2905n {-6k*iquarter} 2906n {6k*iquarter}
+ 3705n {6k*iquarter} 3706n {-6k*iquarter})
VSAMPLE sample 0 PULSE(1 0 204n 0.1n 0.1n 102n 400n)
SPRESET x preset sample 0 presetswitch
.model presetswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* transfer switch, closed 6 ns after each step-2 edge
VEN en_src 0 PULSE(0 {vdd} 205.5n 1n 1n 97n 400n)
REN en_src en 1k
XSWITCH x in en vdds 0 camber_switch

* Raise the strobe 40 ns after the transfer makes, the least that a td of 3 ns leaves before the falling edge.
VSTROBE strobe_src 0 PULSE(0 {vdd} 245.5n 1n 1n 99n 400n)
RSTROBE strobe_src strobe 1k

XDUT in en strobe bit vcop_comparator vddc 0 camber_comparator
CBIT bit 0 5f

.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* The quarter-LSB decisions need the input current to 1e-4 (design notes, Simulator tolerance).
.options reltol=1e-4

.control
set num_threads=1
save v(in) v(bit) v(strobe) v(en) v(vddc) v(vcop) v(dump) v(xdut.sig) v(xdut.ref) i(VDDC) i(VCOPSENSE)
echo "comparator: running ten decisions over 4 us"
tran 0.5n 4000n
echo "comparator: measuring"

let bitn = v(bit)/v(vddc)
let strobn = v(strobe)/v(vddc)
let enn = v(en)/v(vddc)
let diff = v(xdut.sig) - v(xdut.ref)

* quiescent input, rail and dump node before the first step
meas tran vq find v(in) at=195n
meas tran vcop_q find v(vcop) at=195n
meas tran vdump_q find v(dump) at=195n

* Time the first transfer and the first strobe
meas tran make_at when enn=0.5 rise=1
meas tran strobe_at when strobn=0.5 rise=1

* Read BIT 10 ns after STROBE rises and 5 ns after the registering edge
meas tran b0a find bitn at=256n
meas tran b0b find bitn at=305n
meas tran b1a find bitn at=656n
meas tran b1b find bitn at=705n
meas tran b2a find bitn at=1056n
meas tran b2b find bitn at=1105n
meas tran b3a find bitn at=1456n
meas tran b3b find bitn at=1505n
meas tran b4a find bitn at=1856n
meas tran b4b find bitn at=1905n
meas tran b5a find bitn at=2256n
meas tran b5b find bitn at=2305n
meas tran b6a find bitn at=2656n
meas tran b6b find bitn at=2705n
meas tran b7a find bitn at=3056n
meas tran b7b find bitn at=3105n
meas tran b8a find bitn at=3456n
meas tran b8b find bitn at=3505n
meas tran b9a find bitn at=3856n
meas tran b9b find bitn at=3905n

* Read the front-end difference at each half-LSB strobe
meas tran d0 find diff at=246n
meas tran d1 find diff at=646n
meas tran d3 find diff at=1446n
meas tran d5 find diff at=2246n

* Time each BIT change from the middle of the STROBE edge
meas tran t0 trig strobn val=0.5 rise=1 targ bitn val=0.5 rise=1
meas tran t1 trig strobn val=0.5 rise=2 targ bitn val=0.5 fall=1
meas tran t2 trig strobn val=0.5 rise=3 targ bitn val=0.5 rise=2
meas tran t3 trig strobn val=0.5 rise=4 targ bitn val=0.5 fall=2
meas tran t5 trig strobn val=0.5 rise=6 targ bitn val=0.5 rise=3

* Find the input at full scale from the strobe to the end of the hold, and its peak after the transfer makes
meas tran vhigh max v(in) from=1046n to=1104n
meas tran vlow min v(in) from=1846n to=1904n
meas tran vmax max v(in) from=1006n to=1104n
meas tran vmin min v(in) from=1806n to=1904n

* Average the comparator supply over six decisions
meas tran ivddc avg i(VDDC) from=200n to=2600n
meas tran ivcop avg i(VCOPSENSE) from=200n to=2600n

* Count wrong decisions at half an LSB and full scale; each decision is read twice
let wrong = vector(6)
let wrong[0] = (b0a lt 0.9) + (b0b lt 0.9)
let wrong[1] = (b1a gt 0.1) + (b1b gt 0.1)
let wrong[2] = (b2a lt 0.9) + (b2b lt 0.9)
let wrong[3] = (b3a gt 0.1) + (b3b gt 0.1)
let wrong[4] = (b4a gt 0.1) + (b4b gt 0.1)
let wrong[5] = (b5a lt 0.9) + (b5b lt 0.9)
let failed = wrong gt 0
let decide_wrong = failed[0] + failed[1] + failed[2] + failed[3] + failed[4] + failed[5]

* Decide a quarter LSB of each sign, after a decision of either sign, for the margin at half an LSB
let quarter = vector(4)
let quarter[0] = (b6a lt 0.9) + (b6b lt 0.9)
let quarter[1] = (b7a gt 0.1) + (b7b gt 0.1)
let quarter[2] = (b8a gt 0.1) + (b8b gt 0.1)
let quarter[3] = (b9a lt 0.9) + (b9b lt 0.9)
let quarter_failed = quarter gt 0
let quarter_wrong = quarter_failed[0] + quarter_failed[1] + quarter_failed[2] + quarter_failed[3]

* A positive held current lowers SIG, so each half-LSB difference is read with the sign that decides right.
* These latch inputs are printed for the notes only. The latch keeps integrating through its own kickback,
* and a right-signed 4 mV at the strobe has been decided wrong.
let margins = vector(4)
let margins[0] = -d0
let margins[1] = d1
let margins[2] = d3
let margins[3] = -d5
let decide_margin_mv = 1e3 * vecmin(margins)
let lsb_mv = 1e3 * (d1 + d3 - d0 - d5) / 2
let offset_lsb = (d0 + d1 + d3 + d5) / (d1 + d3 - d0 - d5) / 2

let delays = vector(5)
let delays[0] = t0
let delays[1] = t1
let delays[2] = t2
let delays[3] = t3
let delays[4] = t5
let decide_ns = 1e9 * vecmax(delays)
let window_ns = 1e9 * (strobe_at - make_at)
let vq_v = vq
let vcop_v = vcop_q
let node_offset_mv = 1e3 * (vq - vdump_q)
let swing_p_mv = 1e3 * (vhigh - vq)
let swing_n_mv = 1e3 * (vlow - vq)
let peak_p_mv = 1e3 * (vmax - vq)
let peak_n_mv = 1e3 * (vmin - vq)
let icomp_ua = 1e6 * (ivcop - ivddc)

* Print figures
print decide_wrong quarter_wrong decide_margin_mv lsb_mv offset_lsb decide_ns window_ns
print vq_v vcop_v node_offset_mv swing_p_mv swing_n_mv peak_p_mv peak_n_mv icomp_ua
.endc

.end
