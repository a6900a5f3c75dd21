* camber_comparator

.subckt camber_comparator_front IN FB OUT VCOP VDDA VSSA
* inverter on the copier rail
XMN OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ trip point within 3 mV of the copier node at every corner
XMP OUT IN VCOP VDDA sky130_fd_pr__pfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ LVT, well on VDDA as in the copier; 3.5 uA at tt

* shunt feedback
XR1 OUT R12 VSSA sky130_fd_pr__res_high_po w=0.35 l=250 $ 0.5 MOhm in two segments, 10 mV per half LSB
XR2 R12 FB VSSA sky130_fd_pr__res_high_po w=0.35 l=250

* Bypass the first segment with the smallest MIM capacitor, because the poly's capacitance to substrate delays the feedback. Across both segments it slows settling instead.
XCF OUT R12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* follower clamps
XMCN VCOP OUT IN VSSA sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ LVT, since its gate stops at VCOP; 22 uA within 0.15 V
XMCP VSSA OUT IN VDDA sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ well on VDDA holds its leakage to a few nA at fast_hot
.ends

.subckt camber_comparator IN TRANSFER STROBE BIT VCOP VDDA VSSA
* signal and reference front ends
XSIGNAL IN IN SIG VCOP VDDA VSSA camber_comparator_front
XREFERENCE REFIN REFIN REF VCOP VDDA VSSA camber_comparator_front

* Load the reference input like copier 1's node and the input wire (about 80 fF), so that both outputs respond
* alike to the transfer, latch kickback and rail steps. The margin at a quarter LSB needs this match within about 20 %.
XCREF REFIN VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Close a dummy transfer switch on the reference input with the real one, because the charge that
* the switch takes when it makes rings through the front end for tens of nanoseconds.
XDUMMY REFIN REFIN TRANSFER VDDA VSSA camber_switch

* strobe buffer
XMSP STROBEB STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN STROBEB STROBE VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch tail and input pair
XMT TAIL STROBEB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak tail gives the input pair time to amplify
XMI1 X1 SIG TAIL VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 um2 each for offset; LVT for the 0.62 V input at slow_cold
XMI2 X2 REF TAIL VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* regenerative pair
XML1 SET RESET X1 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 RESET SET X2 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN1 SET RESET VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN2 RESET SET VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches
XMR1 X1 STROBEB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR2 X2 STROBEB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR3 SET STROBEB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR4 RESET STROBEB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set-reset latch, Q = NOR(RESET, QB)
XMQP1 QA RESET VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP2 Q QB QA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN1 Q RESET VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQN2 Q QB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set-reset latch, QB = NOR(SET, Q)
XMBP1 QBA SET VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 QB Q QBA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN1 QB SET VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBN2 QB Q VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output driver
XMOP BIT QB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON BIT QB VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
