camber-copier zero: one conversion of zero input after wake-up
.include ../cells/camber_core.spice
.include sequencer.inc
.include drive.inc
.param pd_release=200n

* The source returns what the 10 MOhm shunt takes, so no current enters IIN.
BINB 0 iin_src I=v(iin_src)/10meg

* KLU, a 5 ns step ceiling and a charge tolerance of 5e-14 C cut the run time to a quarter;
* the codes are unchanged, and 1e-13 C moves them (design notes, Run time of the converter decks)
.options klu chgtol=5e-14

.control
save v(valid) v(ready) v(in3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) i(viin) i(viref) i(vdda)
+ v(s1) v(s2) v(s3) v(rsrc) v(rsnk)
+ @m.xcore.xt13.xmn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xt13.xmp.msky130_fd_pr__pfet_01v8_lvt[id] v(xcore.x1) v(xcore.x3)
+ @m.xcore.xt23.xmn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xt23.xmp.msky130_fd_pr__pfet_01v8_lvt[id] v(xcore.x2) v(xcore.x3)
+ @m.xcore.xt1c.xmn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xt1c.xmp.msky130_fd_pr__pfet_01v8_lvt[id] v(xcore.x1) v(xcore.cin)
+ @m.xcore.xin3.xmn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xin3.xmp.msky130_fd_pr__pfet_01v8_lvt[id] v(iin) v(xcore.x3)
tran 1n 6.45u 0 5n

* current through each transfer switch and the voltage across it, from its A side to its B side
* The kit reports each device's channel current without its direction, so the voltage gives the sign.
let t13_i = @m.xcore.xt13.xmn.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xt13.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
let t13_v = v(xcore.x1) - v(xcore.x3)
let t23_i = @m.xcore.xt23.xmn.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xt23.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
let t23_v = v(xcore.x2) - v(xcore.x3)
let t1c_i = @m.xcore.xt1c.xmn.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xt1c.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
let t1c_v = v(xcore.x1) - v(xcore.cin)
let in3_i = @m.xcore.xin3.xmn.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xin3.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
let in3_v = v(iin) - v(xcore.x3)

set wr_singlescale
set wr_vecnames
wrdata zero.txt v(valid) v(ready) v(in3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) i(viin) i(viref) i(vdda) v(s1) v(s2) v(s3) v(rsrc) v(rsnk)
+ t13_i t13_v t23_i t23_v t1c_i t1c_v in3_i in3_v
.endc
