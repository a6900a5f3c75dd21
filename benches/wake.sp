camber-copier wake: power-down at full-scale input, release, three conversions of -7 uA
.include ../cells/camber_core.spice
.include sequencer.inc
.include drive.inc
.param pd_release=1.5u

* input: -20 uA, then +20 uA in power-down, then -7 uA before the release
IINB 0 iin_src PWL(0 -20u 0.7u -20u 0.75u 20u 1.2u 20u 1.25u -7u)

* KLU, a 5 ns step ceiling and a charge tolerance of 5e-14 C cut the run time to a quarter;
* the codes are unchanged, and 1e-13 C moves them (design notes, Run time of the converter decks)
.options klu chgtol=5e-14

.control
save v(valid) v(ready) v(in3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(iin) i(viin) i(viref) i(vdda)
tran 1n 15.75u 0 5n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(valid) v(ready) v(in3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(iin) i(viin) i(viref) i(vdda)
.endc
