* camber_bias
.subckt camber_bias_open IREFN PD READY VBN VBP VCOP VWELL BN BP DUMP VDDA VSSA VCOPS

* power-down control
XIP PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS bias leg
* The leg mirror's gate stays on IREFN in power-down, where the reference keeps IREFN at its working
* voltage, and a drain switch stops the leg; so release draws no gate charge from IREFN.
XMBP BPS IREFN VSSA VSSA sky130_fd_pr__nfet_01v8 W=45 L=20 nf=2 ad=6.5 as=13 pd=47 ps=94 $ 6 uA, the reference unit at 0.3 of its width; charges the BP filter within 0.3 us of release
XSBP BP PDB BPS VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, long enough to leak little in power-down
XDBP BP BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice a booster tail, so each tail runs at 3 uA
XUBP BP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS bias leg
XMBN BN BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 6 uA
XDBN BN BN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice a booster tail, so each tail runs at 3 uA
XGBN BN PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias line filters
XFBN VSSA BN VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 3 pF, so the diodes' noise reaches the boosters and the regulator below 1 MHz only
XFBP VDDA BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 3 pF

* class AB replica at full size, carrying J
XMJ1 VREF BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=4 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ ten units give the replica 5.6 uA; a larger J starts the sampling loop faster and VCOP stays 0.27 V under VDDA at slow_cold
XMJ2 VREF BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=4 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMJ3 VREF BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=4 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMJ4 VREF BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=4 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMJ5 VREF BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=4 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMJ6 VREF BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=4 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMJ7 VREF BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=4 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMJ8 VREF BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=4 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMJ9 VREF BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=4 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMJ10 VREF BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=4 ad=0.38 as=0.38 pd=3.18 ps=3.18
XRP RM RM VREF VWREF sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=6.6 pd=46.4 ps=51 $ memory PMOS, on a well of its own so VCOP steps do not feed back into VREF
XRN RM RM VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=3.0 as=3.6 pd=22.4 ps=27 $ memory NMOS
XGJ VREF PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCREF VREF VSSA sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ holds the replica against the input pair

* rail regulator: error amplifier
XRT RT BN VSSA VSSA sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 24 uA tail, for a loop of 6 to 14 MHz
XRA PG VREF RT VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate, so rail steps couple little into VREF
XRB RD VCOPS RT VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLD RD RD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=48 L=2 nf=4 ad=6.96 as=10.44 pd=50.3 ps=75.5 $ Vdsat 0.2 V keeps XRLO saturated at fast_hot, where PG sits 0.4 V under VDDA; the gate is a quarter of the 64/8 um that rang the rail
XRLO PG RD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=48 L=2 nf=4 ad=6.96 as=10.44 pd=50.3 ps=75.5

* rail regulator: pass device and compensation
XPASS VCOP PG VPS VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ad=5.8 as=7.2 pd=46 ps=52 $ 0.17 V dropout at 80 uA, slow and cold
XSLEEP VPS PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=7.2 pd=46 ps=52 $ 10 mV drop; stacks off the LVT pass in power-down
XCC CZ VCOP sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ Miller, about 0.8 pF
XRZ PG CZ VSSA sky130_fd_pr__res_high_po W=0.35 L=15 $ about 15 kOhm, puts the Miller zero in the left half-plane
XCL VCOP VSSA sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ rail decoupling
XUPG PG PDB VPS VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGCOP VCOP PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* booster references: VBN above VSSA, VBP below VCOP
XMVN VBN BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.25 uA
XRVN VBN VSSA VSSA sky130_fd_pr__res_high_po W=0.35 L=112 $ 0.25 V at 2.25 uA, memory NMOS 0.1 V into saturation at fast_hot
XMVP VBP BN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 2.25 uA
XRVP VCOP VBP VSSA sky130_fd_pr__res_high_po W=0.35 L=112 $ 0.25 V at 2.25 uA, memory PMOS 70 mV into saturation at fast_hot
XCVN VBN VSSA sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF filters the resistor's noise
XCVP VBP VCOP sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* dump pair's well: VDDA through a low-pass filter, returned to the copier rail, as each copier's (camber_well)
* Two halves in series, because the W 0.42 L 20 bin fails BSIM4's parameter check at ss (Pclm below zero).
XWR1 VWELL VSSA VWMID VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1.5 MOhm in triode, both halves
XWR2 VWMID VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWC VWELL VCOP sky130_fd_pr__cap_mim_m3_1 W=60 L=60 $ about 7 pF

* Hold the well at VDDA until READY, because VCOP rises by 1 V on release and would lift the well above VDDA.
XWS VWELL READY VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica well: VDDA through a low-pass filter
XWRR1 VWREF VSSA VWRMID VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XWR1 and XWR2
XWRR2 VWRMID VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWCR VSSA VWREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=40 L=20 nf=2 ad=2.9 as=5.8 pd=21.5 ps=43 $ about 7 pF of gate

* dump node: a class AB pair that is always sampling
XDN DUMP DUMP VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=3.0 as=3.6 pd=22.4 ps=27 $ memory NMOS, so DUMP sits at the copier node
XDP DUMP DUMP VCOP VWELL sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=6.6 pd=46.4 ps=51 $ memory PMOS

* input park: in power-down the input current flows through the dump switch to VSSA
* With every mirror off, the input would otherwise pull IIN below VSSA until a junction conducts.
XDPD DUMP PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA at about 10 mV

* wiring
CWBS BPS VSSA 20f
CWBN BN VSSA 30f
CWBP BP VSSA 30f
CWVN VBN VSSA 20f
CWVP VBP VSSA 20f
CWRF VREF VSSA 10f
CWPG PG VSSA 10f
CWCO VCOP VSSA 50f
CWDU DUMP VSSA 30f
.ends

* The regulator senses the rail through a port of its own, so the loop bench can open it.
.subckt camber_bias IREFN PD READY VBN VBP VCOP VWELL BN BP DUMP VDDA VSSA
XCORE IREFN PD READY VBN VBP VCOP VWELL BN BP DUMP VDDA VSSA VCOP camber_bias_open
.ends
