* camber_switch
.subckt camber_switch A B EN VDDA VSSA
* driver
XMD1P ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD1N ENB EN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD2P ON ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD2N ON ENB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* transmission gate
XMN A ON B VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA with under 50 mV drop at 1.62 V, node near 0.8 V
XMP A ENB B VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT, conducts from a node near 0.6 V
.ends
