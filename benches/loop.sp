camber-copier loop: loop gain of every regulating loop, opened in hold

* supplies and bench reference
VDDA vdda 0 {vdd}
VSSA vssa 0 0

* extra memory capacitance off, as in bit cycles 2 to 9
VWIDE wide 0 0
IREFB 0 iref_src 20u
RREFB iref_src 0 10meg
CREFB iref_src 0 0.5p
VIREF iref_src iref 0
VPD pd 0 0

* reference, steered to the dump node
XREF xb dump vssa vdda vssa vdda iref irefn pd vdda vssa camber_reference

* bias with the rail regulator opened at its sense input
XBIAS irefn pd vdda vbn vbp vcop vwell bn bp dump vdda vssa vcop_sense camber_bias_open
LRAIL vcop vcop_sense 1e-12
CRAIL rail_inject vcop_sense 1
VRAIL rail_inject 0 DC 0 AC 0

* copier A, opened at both booster inputs; its gates are kept at their sampled values in hold
XA xa sa wide vbn vbp vcop vwella bn bp vdda vssa dna dna_sense dpa dpa_sense gna gpa camber_copier_open
LBN dna dna_sense 1e-12
CBN booster_n_inject dna_sense 1
VBN booster_n_inject 0 DC 0 AC 0
LBP dpa dpa_sense 1e-12
CBP booster_p_inject dpa_sense 1
VBP booster_p_inject 0 DC 0 AC 0
RKN gna keep_n 1e9
VKN keep_n 0 0
RKP gpa keep_p 1e9
VKP keep_p 0 0

* neighbour B samples what A holds
XB xb sb wide vbn vbp vcop vwellb bn bp vdda vssa camber_copier
XTA xa xb ta vdda vssa camber_switch

* third copier C loads the rail while it samples a sourced current
XC xc sc wide vbn vbp vcop vwellc bn bp vdda vssa camber_copier
ILOAD xc 0 DC 0
VSC sc 0 {vdd}

* input into A while it samples
IINB 0 iin_src DC 0
VIIN iin_src iin 0
XIN iin xa ein vdda vssa camber_switch
XIND iin dump eind vdda vssa camber_switch

* enables
VSA sa 0 {vdd}
VSB sb 0 {vdd}
VTA ta 0 0
VEIN ein 0 {vdd}
VEIND eind 0 0

* comparator front end, opened at the far end of its feedback resistor, on copier E in hold
XE xe se wide vbn vbp vcop vwelle bn bp vdda vssa dne dne dpe dpe gne gpe camber_copier_open
XWA vwella vcop vdda vdda vssa camber_well
XWB vwellb vcop vdda vdda vssa camber_well
XWC vwellc vcop vdda vdda vssa camber_well
XWE vwelle vcop vdda vdda vssa camber_well
RKNE gne keep_ne 1e9
VKNE keep_ne 0 0
RKPE gpe keep_pe 1e9
VKPE keep_pe 0 0
VSE se 0 {vdd}
XTE xe cin vdda vdda vssa camber_switch
XFRONT cin front_fb front_out vcop vdda vssa camber_comparator_front
VCINJ front_fb cin DC 0 AC 0
ICINJ 0 cin DC 0 AC 0
CLATCH front_out vssa 6f
XCMP cin_idle vssa vssa bit vcop vdda vssa camber_comparator
VCIDLE cin_idle 0 0.55

.control
set wr_singlescale
set wr_vecnames
let lsb = 39.0625n

* sample: A takes +20 uA, E takes nothing
alter iinb dc = 20u
op
* Enables are driven to this corner's supply.
set high = $&v(vdda)
let vga = v(gna)
let vgp = v(gpa)
let vge = v(gne)
let vgpe = v(gpe)
alter vkn dc = vga
alter vkp dc = vgp
alter vkne dc = vge
alter vkpe dc = vgpe

* Each loop is opened only while its own gain is taken, so the others keep regulating.
* hold: A into B, E into the comparator
alter vsa dc = 0
alter vse dc = 0
alter vein dc = 0
alter veind dc = $high
alter vta dc = $high
alter lbn = 1e9
alter vbn acmag = 1
ac dec 20 10 10g
let f = real(frequency)
let gain_re = real(-v(dna)/v(dna_sense))
let gain_im = imag(-v(dna)/v(dna_sense))
wrdata booster_n_p20.txt f gain_re gain_im
alter vbn acmag = 0
alter lbn = 1e-12

* comparator front end, double injection
alter vcinj acmag = 1
ac dec 20 10 10g
let tv = -v(front_fb)/v(cin)
set tvplot = $curplot
alter vcinj acmag = 0
alter icinj acmag = 1
ac dec 20 10 10g
let ix = i(vcinj)
let ti = -ix/(ix + 1)
let loop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let f = real(frequency)
let gain_re = real(loop)
let gain_im = imag(loop)
wrdata comparator.txt f gain_re gain_im
alter icinj acmag = 0

* rail at light load
alter lrail = 1e9
alter vrail acmag = 1
ac dec 20 10 10g
let f = real(frequency)
let gain_re = real(-v(vcop)/v(vcop_sense))
let gain_im = imag(-v(vcop)/v(vcop_sense))
wrdata rail_light.txt f gain_re gain_im
alter vrail acmag = 0
alter lrail = 1e-12

* sample again: A takes -20 uA, C sources 20 uA
alter vsa dc = $high
alter vein dc = $high
alter veind dc = 0
alter vta dc = 0
alter iinb dc = -20u
alter iload dc = -20u
op
let vga = v(gna)
let vgp = v(gpa)
alter vkn dc = vga
alter vkp dc = vgp
alter vsa dc = 0
alter vein dc = 0
alter veind dc = $high
alter vta dc = $high
alter lbp = 1e9
alter vbp acmag = 1
ac dec 20 10 10g
let f = real(frequency)
let gain_re = real(-v(dpa)/v(dpa_sense))
let gain_im = imag(-v(dpa)/v(dpa_sense))
wrdata booster_p_m20.txt f gain_re gain_im
alter vbp acmag = 0
alter lbp = 1e-12

* rail at heavy load
alter lrail = 1e9
alter vrail acmag = 1
ac dec 20 10 10g
let f = real(frequency)
let gain_re = real(-v(vcop)/v(vcop_sense))
let gain_im = imag(-v(vcop)/v(vcop_sense))
wrdata rail_heavy.txt f gain_re gain_im
.endc
