* camber phase delay order

* Supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VMID mid 0 {vdd*0.5}

* Clock, power-down and comparator bit
* Hold PD across the first clock edge, because d_cosim applies an input only when a later event advances the logic.
VCLK clk_source 0 PULSE(0 {vddd} 50n 1n 1n 49n 100n)
RCLK clk_source CLK 1k
VPD pd_source 0 PWL(0 {vddd} 120n {vddd} 121n 0)
RPD pd_source PD 1k
VBIT bit_source 0 {vddd}
RBIT bit_source BIT 1k

.include $ROOT/benches/sequencer.inc

Xphase s1 s2 s3 t13 t23 t1c in3 rsrc rsnk
+ S1_SW S2_SW S3_SW T13_SW T23_SW T1C_SW IN3_SW IND_SW RSRC_SW RSRCD_SW RSNK_SW RSNKD_SW
+ vddd 0 camber_phase_delay

* Switch loads
XS1 mid side_s1 S1_SW vdda 0 camber_switch
XS2 mid side_s2 S2_SW vdda 0 camber_switch
XS3 mid side_s3 S3_SW vdda 0 camber_switch
XT13 mid side_t13 T13_SW vdda 0 camber_switch
XT23 mid side_t23 T23_SW vdda 0 camber_switch
XT1C mid side_t1c T1C_SW vdda 0 camber_switch
XIN3 mid side_in3 IN3_SW vdda 0 camber_switch
XIND mid side_ind IND_SW vdda 0 camber_switch
XRSRC mid side_rsrc RSRC_SW vdda 0 camber_switch
XRSRCD mid side_rsrcd RSRCD_SW vdda 0 camber_switch
XRSNK mid side_rsnk RSNK_SW vdda 0 camber_switch
XRSNKD mid side_rsnkd RSNKD_SW vdda 0 camber_switch

.control
set num_threads=1
save vddd CLK PD READY S1_SW S2_SW S3_SW T13_SW T23_SW T1C_SW IN3_SW IND_SW RSNK_SW RSNKD_SW
+ xphase.t13_tap2 xphase.t13_tap4
echo "phase: running 3.7 us transient"
tran 0.2n 3.7u
let half = v(vddd)[0] * 0.5

* Wake-up
meas tran ready_at when v(READY)=$&half rise=1

* Tap spacing on the t13 chain, both edges
meas tran tap2_rise when v(xphase.t13_tap2)=$&half rise=1
meas tran tap4_rise when v(xphase.t13_tap4)=$&half rise=1
meas tran tap2_fall when v(xphase.t13_tap2)=$&half fall=1
meas tran tap4_fall when v(xphase.t13_tap4)=$&half fall=1

* Acquisition to step 1 at 3.35 us
meas tran edge_a when v(CLK)=$&half rise=1 td=3.3u
meas tran a_s3_open when v(S3_SW)=$&half fall=1 td=3.3u
meas tran a_ind_make when v(IND_SW)=$&half rise=1 td=3.3u
meas tran a_in3_break when v(IN3_SW)=$&half fall=1 td=3.3u
meas tran a_t13_make when v(T13_SW)=$&half rise=1 td=3.3u

* Step 1 to step 2 at 3.45 us
meas tran edge_b when v(CLK)=$&half rise=1 td=3.4u
meas tran b_s1_open when v(S1_SW)=$&half fall=1 td=3.4u
meas tran b_t13_break when v(T13_SW)=$&half fall=1 td=3.4u
meas tran b_t23_make when v(T23_SW)=$&half rise=1 td=3.4u
meas tran b_t1c_make when v(T1C_SW)=$&half rise=1 td=3.4u

* Step 2 to step 3 at 3.55 us, sink selected
meas tran edge_c when v(CLK)=$&half rise=1 td=3.5u
meas tran c_s2_open when v(S2_SW)=$&half fall=1 td=3.5u
meas tran c_t1c_break when v(T1C_SW)=$&half fall=1 td=3.5u
meas tran c_s3_close when v(S3_SW)=$&half rise=1 td=3.5u
meas tran c_t13_make when v(T13_SW)=$&half rise=1 td=3.5u
meas tran c_rsnk_make when v(RSNK_SW)=$&half rise=1 td=3.5u
meas tran c_rsnkd_break when v(RSNKD_SW)=$&half fall=1 td=3.5u

* Step 3 to step 1 at 3.65 us
meas tran edge_d when v(CLK)=$&half rise=1 td=3.6u
meas tran d_s3_open when v(S3_SW)=$&half fall=1 td=3.6u
meas tran d_rsnkd_make when v(RSNKD_SW)=$&half rise=1 td=3.6u
meas tran d_rsnk_break when v(RSNK_SW)=$&half fall=1 td=3.6u
meas tran d_t23_break when v(T23_SW)=$&half fall=1 td=3.6u
meas tran d_s1_close when v(S1_SW)=$&half rise=1 td=3.6u
meas tran d_s2_close when v(S2_SW)=$&half rise=1 td=3.6u

echo "phase: wake-up and tap spacing"
let ready_us = (ready_at - 120.5e-9) * 1e6
let td_ns = (tap4_rise - tap2_rise) * 0.5e9
let td_fall_ns = (tap4_fall - tap2_fall) * 0.5e9
print ready_us td_ns td_fall_ns

echo "phase: event times after each clock edge"
let s_open_ns = (c_s2_open - edge_c) * 1e9
let in_make_ns = (a_ind_make - edge_a) * 1e9
let in_break_ns = (a_in3_break - edge_a) * 1e9
let t_break_ns = (c_t1c_break - edge_c) * 1e9
let t_make_ns = (c_t13_make - edge_c) * 1e9
let s_close_ns = (c_s3_close - edge_c) * 1e9
let r_make_ns = (c_rsnk_make - edge_c) * 1e9
let rd_break_ns = (c_rsnkd_break - edge_c) * 1e9
let rd_make_ns = (d_rsnkd_make - edge_d) * 1e9
let r_break_ns = (d_rsnk_break - edge_d) * 1e9
print s_open_ns in_make_ns in_break_ns t_break_ns t_make_ns s_close_ns
print r_make_ns rd_break_ns rd_make_ns r_break_ns

* Check each make-before-break pair and each step of the event order
echo "phase: event order"
let gaps = vector(14)
let gaps[0] = a_ind_make - a_s3_open
let gaps[1] = a_in3_break - a_ind_make
let gaps[2] = a_t13_make - a_in3_break
let gaps[3] = b_t13_break - b_s1_open
let gaps[4] = b_t23_make - b_t13_break
let gaps[5] = b_t1c_make - b_t13_break
let gaps[6] = c_t1c_break - c_s2_open
let gaps[7] = c_t13_make - c_t1c_break
let gaps[8] = c_rsnkd_break - c_rsnk_make
let gaps[9] = c_s3_close - c_s2_open
let gaps[10] = d_rsnkd_make - d_s3_open
let gaps[11] = d_rsnk_break - d_rsnkd_make
let gaps[12] = d_s1_close - d_rsnkd_make
let gaps[13] = d_s2_close - d_rsnkd_make
let min_gap_ns = vecmin(gaps) * 1e9
let order_ok = min_gap_ns gt 0.5
print min_gap_ns order_ok
.endc

.end
