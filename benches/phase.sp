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

* BIT low where bit cycle 0 takes it and high where cycle 1 does, so that both references are steered
VBIT bit_source 0 PULSE(0 {vddd} 3400n 1n 1n 599n 100u)
RBIT bit_source BIT 1k

.include $ROOT/benches/sequencer.inc

* Hold the phase delay's inputs at their step-1 values from step 1 of bit cycle 2 to step 1 of bit cycle 9.
* The cycles between add no new kind of edge, and each edge costs seconds on the kit's transistors.
VFREEZE freeze 0 PWL(0 0 3.975u 0 3.976u 1 6.075u 1 6.076u 0)
BS1 s1_in 0 V = v(freeze) > 0.5 ? v(vddd) : v(s1)
BS2 s2_in 0 V = v(freeze) > 0.5 ? v(vddd) : v(s2)
BS3 s3_in 0 V = v(freeze) > 0.5 ? 0 : v(s3)
BT13 t13_in 0 V = v(freeze) > 0.5 ? v(vddd) : v(t13)
BT23 t23_in 0 V = v(freeze) > 0.5 ? 0 : v(t23)
BT1C t1c_in 0 V = v(freeze) > 0.5 ? 0 : v(t1c)
BIN3 in3_in 0 V = v(freeze) > 0.5 ? 0 : v(in3)
BRSRC rsrc_in 0 V = v(freeze) > 0.5 ? 0 : v(rsrc)
BRSNK rsnk_in 0 V = v(freeze) > 0.5 ? 0 : v(rsnk)

Xphase s1_in s2_in s3_in t13_in t23_in t1c_in in3_in rsrc_in rsnk_in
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
save CLK READY S1_SW S2_SW S3_SW T13_SW T23_SW T1C_SW IN3_SW IND_SW RSRC_SW RSRCD_SW RSNK_SW RSNKD_SW
echo "phase: running 6.28 us transient"
tran 1n 6.28u 0 20n
echo "phase: writing the switch enables"
set wr_singlescale
set wr_vecnames
wrdata phase.txt v(clk) v(ready) v(s1_sw) v(s2_sw) v(s3_sw) v(t13_sw) v(t23_sw) v(t1c_sw) v(in3_sw) v(ind_sw) v(rsrc_sw) v(rsrcd_sw) v(rsnk_sw) v(rsnkd_sw)
.endc

.end
