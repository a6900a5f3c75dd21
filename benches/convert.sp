camber-copier convert: four DC inputs in one transient
.include ../cells/camber_core.spice
.include sequencer.inc
.include drive.inc
.param pd_release=200n

* inputs of -90, -30, +40 and +90 percent of full scale, then 2.5 LSB either side of zero
IINB 0 iin_src PWL(0 -18u 4850n -18u 4860n -6u 8850n -6u 8860n 8u 12850n 8u 12860n 18u
+ 16850n 18u 16860n -97.66n 20850n -97.66n 20860n 97.66n)

* KLU, a 5 ns step ceiling and a charge tolerance of 5e-14 C cut the run time to a quarter;
* the codes are unchanged, and 1e-13 C moves them (design notes, Run time of the converter decks)
.options klu chgtol=5e-14

.control
save v(valid) v(ready) v(in3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) i(viin) i(viref) i(vdda)
tran 1n 26.45u 0 5n
set wr_singlescale
set wr_vecnames
wrdata convert.txt v(valid) v(ready) v(in3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) i(viin) i(viref) i(vdda)
.endc
