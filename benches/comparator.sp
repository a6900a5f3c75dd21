camber_comparator decision, input excursion and supply current

* Ideal copier rail and node per corner, at the values that the bias block gives, so the comparator is judged alone
.param vcop = {vdd < 1.7 ? 1.28 : (vdd > 1.9 ? 0.97 : 1.12)}
.param vnode = {vdd < 1.7 ? 0.60 : (vdd > 1.9 ? 0.51 : 0.55)}
.param ihalf = 19.53n
.param ifull = 22u

* supplies
VDDA vdda 0 {vdd}
VCOP vcop 0 {vcop}
VDDS vdds 0 {vdd}
VNODE vnode 0 {vnode}

* holding copier
IHOLD 0 x PWL(0 0 200n 0 201n {ihalf} 304n {ihalf} 305n 0
+ 600n 0 601n {-ihalf} 704n {-ihalf} 705n 0
+ 1000n 0 1001n {ifull} 1104n {ifull} 1105n 0
+ 1400n 0 1401n {-ihalf} 1504n {-ihalf} 1505n 0
+ 1800n 0 1801n {-ifull} 1904n {-ifull} 1905n 0
+ 2200n 0 2201n {ihalf} 2304n {ihalf} 2305n 0)
CHOLD x 0 0.25p
RHOLD x vnode 1G

* Hold the copier node where sampling leaves it (6 kOhm times its coming current, opposing it) until 2 ns before the transfer makes.
VPRESET preset 0 PWL(0 {vnode} 105n {vnode} 106n {vnode-6k*ihalf}
+ 505n {vnode-6k*ihalf} 506n {vnode+6k*ihalf}
+ 905n {vnode+6k*ihalf} 906n {vnode-6k*ifull}
+ 1305n {vnode-6k*ifull} 1306n {vnode+6k*ihalf}
+ 1705n {vnode+6k*ihalf} 1706n {vnode+6k*ifull}
+ 2105n {vnode+6k*ifull} 2106n {vnode-6k*ihalf})
VSAMPLE sample 0 PULSE(1 0 204n 0.1n 0.1n 102n 400n)
SPRESET x preset sample 0 presetswitch
.model presetswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* transfer switch, closed 6 ns after each step-2 edge
VEN en_src 0 PULSE(0 {vdd} 205.5n 1n 1n 97n 400n)
REN en_src en 1k
XSWITCH x in en vdds 0 camber_switch

* strobe, 50 ns after each step-2 edge and 100 ns long
VSTROBE strobe_src 0 PULSE(0 {vdd} 249.5n 1n 1n 99n 400n)
RSTROBE strobe_src strobe 1k

XDUT in strobe bit vcop vdda 0 camber_comparator
CBIT bit 0 5f

.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save v(in) v(bit) v(strobe) v(vdda) v(xdut.sig) v(xdut.ref) i(VDDA) i(VCOP)
echo "running six decisions over 2.6 us"
tran 0.1n 2600n
echo "transient done, measuring"

let bitn = v(bit)/v(vdda)
let strobn = v(strobe)/v(vdda)
let diff = v(xdut.sig) - v(xdut.ref)

* Measure the quiescent input before the first step
meas tran vq find v(in) at=195n

* Read BIT 10 ns after STROBE rises and 5 ns after the registering edge
meas tran b0a find bitn at=260n
meas tran b0b find bitn at=305n
meas tran b1a find bitn at=660n
meas tran b1b find bitn at=705n
meas tran b2a find bitn at=1060n
meas tran b2b find bitn at=1105n
meas tran b3a find bitn at=1460n
meas tran b3b find bitn at=1505n
meas tran b4a find bitn at=1860n
meas tran b4b find bitn at=1905n
meas tran b5a find bitn at=2260n
meas tran b5b find bitn at=2305n

* Read the front-end difference just before each half-LSB strobe
meas tran d0 find diff at=249n
meas tran d1 find diff at=649n
meas tran d3 find diff at=1449n
meas tran d5 find diff at=2249n

* Time each BIT change from the middle of the STROBE edge
let t0 = -1
let t1 = -1
let t2 = -1
let t3 = -1
let t5 = -1
meas tran t0 trig strobn val=0.5 rise=1 targ bitn val=0.5 rise=1
meas tran t1 trig strobn val=0.5 rise=2 targ bitn val=0.5 fall=1
meas tran t2 trig strobn val=0.5 rise=3 targ bitn val=0.5 rise=2
meas tran t3 trig strobn val=0.5 rise=4 targ bitn val=0.5 fall=2
meas tran t5 trig strobn val=0.5 rise=6 targ bitn val=0.5 rise=3

* Find the input at full scale, settled at the strobe and at its extremes
meas tran vhigh find v(in) at=1049n
meas tran vlow find v(in) at=1849n
meas tran vmax max v(in) from=1006n to=1104n
meas tran vmin min v(in) from=1806n to=1904n

* Average the comparator supply over six decisions
meas tran ivdda avg i(VDDA) from=200n to=2600n
meas tran ivcop avg i(VCOP) from=200n to=2600n

* Collect the figures
let found = (t0 gt 0) + (t1 gt 0) + (t2 gt 0) + (t3 gt 0) + (t5 gt 0)
let decide_p_ok = (b0a gt 0.9) * (b0b gt 0.9) * (b5a gt 0.9) * (b5b gt 0.9)
let decide_n_ok = (b1a lt 0.1) * (b1b lt 0.1) * (b3a lt 0.1) * (b3b lt 0.1)
let decide_full_ok = (b2a gt 0.9) * (b2b gt 0.9) * (b4a lt 0.1) * (b4b lt 0.1)
let decide_events = found
let delays = vector(5)
let delays[0] = t0
let delays[1] = t1
let delays[2] = t2
let delays[3] = t3
let delays[4] = t5
let decide_ns = 1e9 * vecmax(delays)
let diff_p_mv = 1e3 * d0
let diff_n_mv = 1e3 * d1
let diff_p_late_mv = 1e3 * d5
let diff_n_late_mv = 1e3 * d3
let vq_v = vq
let swing_p_mv = 1e3 * (vhigh - vq)
let swing_n_mv = 1e3 * (vlow - vq)
let peak_p_mv = 1e3 * (vmax - vq)
let peak_n_mv = 1e3 * (vmin - vq)
let icomp_ua = -1e6 * (ivdda + ivcop)
let ivdda_ua = -1e6 * ivdda
let ivcop_ua = -1e6 * ivcop

* Print figures
print decide_p_ok decide_n_ok decide_full_ok decide_events decide_ns
print diff_p_mv diff_n_mv diff_p_late_mv diff_n_late_mv vq_v
print swing_p_mv swing_n_mv peak_p_mv peak_n_mv
print icomp_ua ivdda_ua ivcop_ua
.endc

.end
