* camber_reference
.subckt camber_reference X DUMP SRC SRCD SNK SNKD IREF IREFN PD VDDA VSSA

* input diode
XMN1 NI IREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=150 L=20 nf=10 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 3,000 um2 for 0.15% matching, gm/Id 13 at 20 uA
XMN3 IREF VCN NI VSSA sky130_fd_pr__nfet_01v8 W=200 L=2 nf=10 ad=58 as=58 pd=400.58 ps=400.58 $ W/L 100 keeps Vdsat near 0.1 V

* sink
XMN2 NK IREFN VSSA VSSA sky130_fd_pr__nfet_01v8 W=150 L=20 nf=10 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ matched to XMN1
XMN4 KOUT VCN NK VSSA sky130_fd_pr__nfet_01v8 W=200 L=2 nf=10 ad=58 as=58 pd=400.58 ps=400.58 $ matched to XMN3

* leg to the PMOS diode
XMN5 NL IREFN VSSA VSSA sky130_fd_pr__nfet_01v8 W=150 L=20 nf=10 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ matched to XMN1
XMN6 PGL VCN NL VSSA sky130_fd_pr__nfet_01v8 W=200 L=2 nf=10 ad=58 as=58 pd=400.58 ps=400.58 $ matched to XMN3

* PMOS diode
XMP1 NP PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=75 L=15 nf=5 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 0.4 V overdrive, 1,125 um2, LVT for PG headroom at slow_cold
XMP3 PG VCP NP VDDA sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10 ad=58 as=58 pd=400.58 ps=400.58 $ W/L 100 for a small Vsd

* source
XMP2 NS PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=75 L=15 nf=5 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ matched to XMP1
XMP4 SOUT VCP NS VDDA sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10 ad=58 as=58 pd=400.58 ps=400.58 $ matched to XMP3

* NMOS cascode bias
XMNB PBL IREFN VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=20 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.7 uA, same L as XMN1
XMPB PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate so PB settles fast
XMPC VCN PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XMPB
XMNC VCN VCN NC VSSA sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ XMN3 at the same current density
XMNC2 NC VCN VSSA VSSA sky130_fd_pr__nfet_01v8 W=7 L=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ sets 0.2 V on NI at tt

* PMOS cascode bias
XMND VCP IREFN VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=20 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.7 uA, same L as XMN1
XMPD VCP VCP NB VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ XMP3 at the same current density
XMPD2 NB VCP NE VDDA sky130_fd_pr__pfet_01v8_lvt W=5 L=15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sets 0.45 V across XMP1 at tt
XMPE NE PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 mV drop at 2.7 uA

* power-down control
XMINVP PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMINVN PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* In power-down IREFN stays on IREF and VCN is tied to it, so the input diode keeps carrying the bench
* current and every mirror gate starts at its working voltage on release. The legs that would draw from
* VDDA (the PMOS diode and the PB bias) are opened instead. VCP goes to VSSA, which XMPE allows.
XMPASS IREF VDDA IREFN VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHOLD IREF PD VCN VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCUTL PG PDB PGL VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCUTB PB PDB PBL VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFC VCP PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFP PG PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFQ PB PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering
XSNK KOUT X SNK VDDA VSSA camber_switch
XSNKD KOUT DUMP SNKD VDDA VSSA camber_switch
XSRC SOUT X SRC VDDA VSSA camber_switch
XSRCD SOUT DUMP SRCD VDDA VSSA camber_switch
.ends
