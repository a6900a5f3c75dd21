* camber_copier, extracted by Magic
.subckt camber_copier X S VCOP VWELL VDDA VSSA
X0 gp son cpw VDDA sky130_fd_pr__pfet_01v8_lvt ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.35
X1 VCOP gp dp VWELL sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X2 VWELL VWELL VWELL VWELL sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=31.9 ps=232.75999 w=5 l=1
X3 dp gp VCOP VWELL sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=6 as=0.3 ps=2 w=5 l=1
X4 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X5 VCOP gp dp VWELL sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=4 as=2.0 ps=9 w=5 l=1
X6 VCOP gp dp VWELL sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=4 l=1
X7 VCOP gn dp VWELL sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X8 VCOP gp dp VDDA sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X9 VCOP gp dp VWELL sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X10 gn VSSA sky130_fd_pr__cap_mim_m3_1 l=19 w=19
Cw0 gn VSSA 1.96245e-15
.ends
