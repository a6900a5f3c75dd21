* camber_well
.subckt camber_well VWELL VCOP READY VDDA VSSA
* Each copier has a memory well of its own. On a shared well the drains of the sampling copiers
* kicked the well under the holding ones, and their PMOS currents moved through the body effect.

* VDDA through a low-pass filter, returned to the copier rail
* Two halves in series, because the W 0.42 L 20 bin fails BSIM4's parameter check at ss (Pclm below zero).
XWR1 VWELL VSSA VWMID VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1.5 MOhm in triode, both halves
XWR2 VWMID VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWC VWELL VCOP sky130_fd_pr__cap_mim_m3_1 W=85 L=85 $ about 14 pF, so the well follows VCOP at once and VDDA over about 20 us; 7 pF left rail_supply_m at the limit at fast_hot

* Hold the well at VDDA until READY, because VCOP rises by 1 V on release and would lift the well above VDDA.
XWS VWELL READY VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
