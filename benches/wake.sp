camber-copier wake: power-down, release, three conversions of -7 uA
.include ../cells/camber_core.spice
.include sequencer.inc
.include drive.inc
.param pd_release=1u

IINB 0 iin_src DC -7u

.control
save v(valid) v(ready) v(in3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) i(viin) i(viref) i(vdda)
tran 1n 15.6u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(valid) v(ready) v(in3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) i(viin) i(viref) i(vdda)
.endc
