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
tran 1n 6.6u 0 5n
set wr_singlescale
set wr_vecnames
wrdata zero.txt v(valid) v(ready) v(in3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) i(viin) i(viref) i(vdda)
.endc
