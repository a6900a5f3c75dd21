* camber sequencer co-simulation

* A d_cosim that cannot open its program only warns and holds every output at zero,
* so every deck that includes this must measure an edge of READY or of a step enable.
* Hold PD high across at least one CLK edge after time zero, because d_cosim applies
* an input only when a later input event advances the logic.
.model camber_sequencer_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sim/camber_sequencer.vvp"] delay=1e-11

* Bridge at half the digital supply
.model camber_to_logic adc_bridge in_low={vddd*0.5} in_high={vddd*0.5}
+ rise_delay=1e-11 fall_delay=1e-11
.model camber_to_analog dac_bridge out_low=0 out_high={vddd}
+ t_rise=1e-10 t_fall=1e-10

Asequencer_in [CLK PD BIT] [clk_logic pd_logic bit_logic] camber_to_logic

Asequencer [clk_logic pd_logic bit_logic]
+ [s1_logic s2_logic s3_logic t13_logic t23_logic t1c_logic in3_logic rsrc_logic rsnk_logic
+  w1_logic w2_logic w3_logic strobe_logic code9_logic code8_logic code7_logic code6_logic code5_logic
+  code4_logic code3_logic code2_logic code1_logic code0_logic valid_logic ready_logic]
+ camber_sequencer_logic

Asequencer_out
+ [s1_logic s2_logic s3_logic t13_logic t23_logic t1c_logic in3_logic rsrc_logic rsnk_logic
+  w1_logic w2_logic w3_logic strobe_logic code9_logic code8_logic code7_logic code6_logic code5_logic
+  code4_logic code3_logic code2_logic code1_logic code0_logic valid_logic ready_logic]
+ [s1 s2 s3 t13 t23 t1c in3 rsrc rsnk w1 w2 w3
+  STROBE CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID READY]
+ camber_to_analog
