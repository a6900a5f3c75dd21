camber-copier model: the four DC inputs on transistors, for the model's agreement
.include $ROOT/cells/camber_core.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/drive.inc
.param pd_release=200n

* inputs of -90, -30, +40 and +90 percent of full scale, as in the convert bench
IINB 0 iin_src PWL(0 -18u 4850n -18u 4860n -6u 8850n -6u 8860n 8u 12850n 8u 12860n 18u)

* as in the convert bench (design notes, Run time of the converter decks)
.options klu chgtol=5e-14

.control
set num_threads=1
save v(valid) v(ready) v(in3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) i(viin) i(viref)
+ v(s1) v(s2) v(s3) v(rsrc) v(rsnk)
+ @m.xcore.xt13.xmn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xt13.xmp.msky130_fd_pr__pfet_01v8_lvt[id] v(xcore.x1) v(xcore.x3)
+ @m.xcore.xt23.xmn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xt23.xmp.msky130_fd_pr__pfet_01v8_lvt[id] v(xcore.x2) v(xcore.x3)
+ @m.xcore.xt1c.xmn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xt1c.xmp.msky130_fd_pr__pfet_01v8_lvt[id] v(xcore.x1) v(xcore.cin)
+ @m.xcore.xin3.xmn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xin3.xmp.msky130_fd_pr__pfet_01v8_lvt[id] v(iin) v(xcore.x3)
echo "model convert: wake-up and four conversions over 18.45 us"
tran 1n 18.45u 0 5n

* current through each transfer switch and the voltage across it, as in the zero bench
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
wrdata model_convert.txt v(valid) v(ready) v(in3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) i(viin) i(viref)
+ v(s1) v(s2) v(s3) v(rsrc) v(rsnk) t13_i t13_v t23_i t23_v t1c_i t1c_v in3_i in3_v
.endc
.end
