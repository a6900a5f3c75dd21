* camber_copier
.subckt camber_copier_open X S W VBN VBP VCOP VWELL BN BP VDDA VSSA DN DNS DP DPS GN GP

* memory pair
XMN DN GN VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=3.0 as=3.6 pd=22.4 ps=27 $ Vdsat 0.15 V at 22 uA, gm 50 uS at J
XMP DP GP VCOP VWELL sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=6.6 pd=46.4 ps=51 $ LVT so the pair fits under VCOP; well near VDDA lifts |VtP| when VCOP is low

* memory capacitors, each to its own source
XCN GN VSSA sky130_fd_pr__cap_mim_m3_1 W=19 L=19 $ with the gate, 0.85 pF on GN; larger misses settling in a one-clock step at slow_cold, smaller the rail rows at fast_hot
XCP GP VCOP sky130_fd_pr__cap_mim_m3_1 W=19 L=19 $ with the gate, 1.0 pF on GP

* extra memory capacitors, switched on in the first bit cycles
* The switches move only while the copier samples, so they need no dummies.
XCNW CNW VSSA sky130_fd_pr__cap_mim_m3_1 W=23 L=23 $ more than doubles GN's capacitance for two-clock steps; larger rings at slow_cold
XCPW CPW VCOP sky130_fd_pr__cap_mim_m3_1 W=23 L=23 $ as XCNW, returned to VCOP like XCP
XWNN GN WON CNW VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ Ron*Cw near 2 ns, far above the sample loop's crossover
XWNP GN WOFF CNW VDDA sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XWPN GP WON CPW VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XWPP GP WOFF CPW VDDA sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* cascodes
XMNC X BNC DN VSSA sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.5 as=2.9 pd=11.5 ps=23 $ 0.1 V Vdsat at 22 uA keeps X above 0.3 V
XMPC X BPC DP VDDA sky130_fd_pr__pfet_01v8_lvt W=64 L=0.5 nf=8 ad=9.3 as=10.4 pd=70 ps=76 $ LVT so its gate stays above the booster floor; wide for headroom at fast_hot

* sample switches, each gate's behind a series switch from X
* In hold the node between them floats, so X couples onto the gate only through that node's capacitance.
* The series switch opens last, so the gate's switch opens with X still on its other side.
XSNX X SLATE MN VSSA sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.48 as=0.48 pd=3.94 ps=3.94 $ wide, so the pair adds about half a switch to Ron
XSNN MN SON GN VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ Ron*Cg under 2 ns
XSNP MN SOFF GN VDDA sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSPX X SLATE MP VSSA sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.48 as=0.48 pd=3.94 ps=3.94
XSPN MP SON GP VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSPP MP SOFF GP VDDA sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* half-size dummies take back the channel charge
XDNN GN SDN GN VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDNP GN SON GN VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDPN GP SDN GP VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDPP GP SON GP VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switch driver
* The dummies must close after their switch opens, so each takes the next inverter of the chain.
XD1P SOFF S VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD1N SOFF S VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2P SON SOFF VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD2N SON SOFF VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3P SDN SON VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD3N SDN SON VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD4P SLATE SDN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD4N SLATE SDN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* capacitor switch driver
XW1P WOFF W VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, as the select moves mid-clock
XW1N WOFF W VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW2P WON WOFF VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XW2N WON WOFF VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS booster: PMOS input pair holds DN at VBN
XBNT NT BP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, 3 uA from BP, for slew in step 3
XBNA NA VBN NT VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT, inputs near 0.2 V
XBNB NB DNS NT VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBNDA NA NA VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNDB NB NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNOA BNC NA VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the VBN side
XBNOB NM NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNPD NM NM VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNPO BNC NM VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sources the DN side
XBNC BNC VSSA sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ dominant pole

* PMOS booster: NMOS input pair holds DP at VBP
XBPT PT BN VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 3 uA from BN, for slew in step 3
XBPA PA VBP PT VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBPB PB DPS PT VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBPDA PA PA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT loads keep the pair saturated at 1.62 V
XBPDB PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPOA BPC PA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sources the VBP side
XBPOB PM PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPND PM PM VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPNO BPC PM VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the DP side, so the output reaches 0.3 V
XBPC BPC VSSA sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ dominant pole
.ends

* The boosters sense their drains through ports of their own, so the loop bench can open them.
.subckt camber_copier X S W VBN VBP VCOP VWELL BN BP VDDA VSSA
XCORE X S W VBN VBP VCOP VWELL BN BP VDDA VSSA DN DN DP DP GN GP camber_copier_open
.ends
