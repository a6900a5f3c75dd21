* camber_switch
.subckt camber_switch A B EN VDDA VSSA
* driver
XMD1P ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD1N ENB EN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD2P ON ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD2N ON ENB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* transmission gate
XMN A ON B VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP A ENB B VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWA A VSSA 2f
.ends
