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
echo "model convert: wake-up and four conversions over 18.6 us"
tran 1n 18.6u 0 5n
set wr_singlescale
set wr_vecnames
wrdata model_convert.txt v(valid) v(ready) v(in3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) i(viin) i(viref)
.endc
.end
