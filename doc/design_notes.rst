Design notes
============

Each entry is a design failure met while the converter was brought up on transistors, with its cause and the fix that was kept.

Sample switch charge
--------------------

The first copier used a plain transmission gate on each memory gate. Held currents were 74 nA low at zero input and up to 250 nA low at full scale (2 to 6 LSB per copy), because the NMOS channel charge dominates at a node near 0.55 V and both gates lost charge in the same direction. Half-size dummy switches were added on each gate. Each dummy is driven by the next inverter of the switch driver, so it closes only after its own switch has opened. The error per copy fell to 2 to 18 nA at tt.

Bias mirrors and the reference unit
-----------------------------------

The booster tails first mirrored the reference gate with L = 8 um devices, while the reference input device has L = 20 um. The boosters ran at a tenth of their current and the rail collapsed to 1.0 V. Every mirror of IREFN in the bias block now uses the reference unit's length.

Loop gain with other loops open
-------------------------------

The loop bench first opened the rail regulator for the whole AC run. With the rail unregulated at AC, the PMOS booster loop read as positive feedback below a few kHz. Each loop is now opened only while its own gain is taken, so the others keep regulating.

Held gates in an operating point
--------------------------------

A copier in hold has floating gates, so an operating point for .noise and .ac cannot find them. The copier and loop benches first sample, then tie each held gate to its sampled voltage through 1 GOhm with noise turned off. A 1 TOhm keeper was tried first, but it is of the order of ngspice's gmin and the gate voltage halved.

Enable names
------------

ngspice ignores case, so the phase delay's output S1 and the sequencer's raw enable s1 were one node. The phase delay outputs carry the suffix _SW.

Delay taps
----------

On the kit's transistor netlist, sky130_fd_sc_hd__dlygate4sd3_1 takes 0.25 to 0.39 ns per cell over the corners, well under its Liberty figures. Three cells gave td of 0.82 ns at fast_hot, and at slow_cold the rising and falling edges differed enough to close one gap to 0.32 ns. Each tap is now four delay cells with an inverter in the middle, so both edges see the same delay (td 1.15 to 1.59 ns from the phase bench).

Comparator feedback resistor
----------------------------

With 1 MOhm of res_high_po the poly's capacitance to substrate (about 35 fF) held the shunt loop to 7 MHz and 49 degrees, and half an LSB did not settle in 44 ns. The resistor is 0.5 MOhm, with a small MIM capacitor across half of it, so half an LSB gives about 10 mV at the latch.

Comparator bench rail
---------------------

The comparator bench runs on an ideal rail. With a first estimate of 0.91 V at fast_hot, +0.5 LSB was decided wrong. At the 0.97 V that the bias block gives, every decision is right at every corner, so the decision margin at half an LSB depends on the rail and is thin at fast_hot.

Reference matching
------------------

The first reference used m = 15 on the kit devices. The kit draws one mismatch sample for an m-multiplied device, scaled to a single finger's area, so the sink and source spread by 0.45 %. The large devices now use one width with nf fingers.

Transfer switch drop at slow_cold
---------------------------------

With W = 1 um devices, camber_switch dropped 0.36 V at 20 uA at slow_cold, where a node near 0.8 V leaves the NMOS half with little overdrive and the LVT PMOS half with body effect. The holding copier's PMOS cascode then had -155 mV of margin. The switch is now W = 4 um on both halves (under 50 mV at 20 uA), and the PMOS cascode is wider. The copier bench margin at slow_cold went to +111 mV.

Rail transient in step 3
------------------------

A sampling copier that starts to source 20 uA is a step load on VCOP. With a 3 uA error amplifier the rail rang by 30 mV for about 150 ns, and the sampled current was still 1.5 to 2.6 LSB off 91 ns after the transfer made. A larger decoupling capacitor made the ringing slower. The error amplifier then ran at 12 uA with a 0.8 pF Miller capacitor (loop_rail 61 degrees at tt), and the step-3 settling figure was 2 to 2.5 LSB at full scale. The amplifier was later rebuilt for gain (see Rail regulator gain), and the figure is now 1.3 to 1.4 LSB for a held +20 uA and 4.3 to 5.0 LSB for a held -20 uA. A faster loop (0.5 pF, 6 to 9 MHz) was tried and did not lower it.

Power-down leakage
------------------

At fast_hot the LVT pass device of the rail regulator (L = 0.5 um) leaked 0.55 uA with the full supply across it in power-down, and the macro drew 1.07 uA. A longer pass device cut the leakage but slowed the regulator. A regular-threshold PMOS in series, on in operation (10 mV drop) and off in power-down, stacks off the pass device instead. The macro draws 0.43 uA in power-down at fast_hot.

Zero-code offset at fast_hot
----------------------------

A zero input leaves every residue near plus or minus full scale, so the zero code is set by the accuracy of full-scale copies, and at fast_hot copiers 1 and 2 source 20 uA into copier 3 with little PMOS headroom (VCOP near 0.97 V). The zero code missed ±3 LSB at fast_hot in each of these attempts:

1. Transfer switches 1, 2 and 4 um wide: -5.5, -5.5 and -6.5 LSB.
2. Memory capacitors from 0.24 and 0.16 pF to 0.51 pF each, with the zero bench corrected so that no current enters IIN: -4.5 LSB.
3. PMOS memory device 40 to 60 um wide with its replica (VCOP fell with it, no headroom gained, reverted), then PMOS cascode 32 to 64 um wide (margin at fast_hot 10 to 24 mV): -4.5 LSB.

The best figure of these was -4.5 LSB. Lowering J to 2 to 3 uA for the noise row moved it to -5.5 LSB. With mismatch, the zero code split near +4 or -4 LSB according to the first decision, since each branch then runs through full-scale copies of one sign.

The cause was the rail, not the headroom. A full-scale copy's PMOS current follows VCOP through the body effect, and VCOP drooped by several millivolts between sample and hold (see Rail regulator gain). With the regulator's gain raised, the zero code is -0.5 to 2.5 LSB over the corners. The mismatch row was run after each step (samples outside ±3 LSB, of 30):

1. The first circuit: 19 (-6.5 to +7.5 LSB).
2. Regulator gain raised, replica at half size from three mirror units: 6 (-0.5 to +3.5 LSB).
3. Full-size replica from five mirror units, about 20 % less J: 8 (-0.5 to +4.5 LSB). This one is kept, because J (2.5 to 2.6 uA at tt and fast_hot) then stays in the planned 2 to 3 uA.

The nominal code is -0.5 or +2.5 LSB according to the first decision. A copy of -20 uA is still 4 to 5 LSB short of settled 91 ns after its transfer in the copier bench, so the branch that runs through those copies reads high. The row stays open.

Sampled noise
-------------

The sampled noise is taken from .noise from 100 kHz to 10 GHz, once with the copier sampling and once with a holding copier feeding it. The figure is the noise of gm_n v(GN) + gm_p v(GP, VCOP), summed on a noiseless probe so that the two gates' correlation counts. The first estimates added the two gates' noise linearly. The row missed 0.25 LSB in each attempt (worst corner first, then the range):

1. J of 3 to 4 uA, memory capacitors of 0.24 and 0.16 pF: 0.74 LSB (0.64 to 0.74).
2. Memory capacitors raised to 0.51 pF each: 0.68 LSB (0.58 to 0.68).
3. J lowered to 2 to 3 uA by the replica current: 0.54 LSB with the linear sum, 0.52 LSB (0.42 to 0.52) with the correlated sum.

These figures were taken at zero residue, with the PMOS gate read against ground. Both were wrong. The memory capacitor returns the PMOS gate to VCOP, so the rail's own noise moves gate and source together and is not held; read against ground, it counted in full. And a class AB copier holding 20 uA has several times the gm that it has at J, so zero residue is the quietest case, while a zero input keeps most residues near full scale. The bench now reads the PMOS gate against VCOP and takes the worst of held currents of -20, 0 and +20 uA. At zero residue the figure is about 0.3 LSB. At full scale it is 1.2 to 1.4 LSB, with the sample switch, the memory device and the bias lines each giving a similar share in a breakdown of .noise at fast_hot (-20 uA in sample, on the circuit before the regulator change).

Rail regulator gain
-------------------

The memory capacitor holds the PMOS gate to VCOP, but the well does not follow VCOP, so a rail change between sample and hold moves a held PMOS current through the body effect. The first regulator had a loop gain of only 5.5 at fast_hot, because its LVT load devices (2 um by 1 um) sat in triode 0.32 V under VDDA. 20 uA more load on VCOP then moved the rail by 6.7 mV and a held -20 uA by -5.0 LSB (rail bench).

The error amplifier's loads are now 64 um by 8 um, for a loop gain of 35 to 90 (loop bench, 10 Hz). Two steps on the way failed. A 6 uA tail with a 1.25 pF Miller capacitor gave a 2.6 to 3.5 MHz loop, and the copier bench then read 12 to 27 LSB of error 91 ns after the transfer. A 16 um by 4 um input pair coupled every rail step through its gate capacitance into VREF, which moved by 9 mV. The kept amplifier has a 12 uA tail, a 4 um by 2 um input pair, and a 0.8 pF Miller capacitor with 15 kOhm in series, which puts the zero in the left half-plane (loop_rail 73 to 87 degrees, 4.5 to 6.4 MHz). The replica now carries J itself on a 0.4 pF capacitor, so VREF is stiff and charges quickly after power-down. The load step still moves a held -20 uA by up to 0.7 LSB at slow_cold and fast_hot, where the loop gain is 35 to 60.

Quiescent current
-----------------

With the old regulator's low gain, VCOP sat about 25 mV above its reference at fast_hot, and the copier bench's margin of 17 mV there depended on it. With the gain raised, VCOP fell to 0.937 V and the margin to -5 mV. Five mirror units now feed a full-size replica, which carries 2.8 uA. A sampling copier at zero input then carries 2.5 to 2.6 uA at tt and fast_hot (operating point of the loop bench), VCOP is 0.96 V at fast_hot, and the margin there is 21 mV.

Memory well
-----------

With the memory wells on VDDA, a 1 mV step on VDDA between sample and hold moved a held -20 uA by -1.2 to -1.8 LSB (rail bench on the circuit before the change). The memory PMOS devices, the replica and the dump pair now share a well fed from VDDA through a long PMOS in triode (about 1.5 MOhm) and held by 7 pF of gate capacitance, so the well follows VDDA over about 10 us. Power-down leaves it at VDDA, so the wake-up is unchanged. The same step now moves a held current by 0.16 LSB or less.

Input in power-down
-------------------

In power-down every mirror is off and VCOP is grounded, so nothing held IIN. With 20 uA drawn from the pin, IIN went 436 mV below VSSA at fast_hot, where substrate junctions conduct, and with 20 uA driven into it the pin drifted upward. The input's dump switch is closed in power-down, so an NMOS switch on PD from the dump node to VSSA now takes the current either way, and IIN stays within 15 mV of VSSA. The wake bench holds -20 uA and then +20 uA in power-down and reports the worse supply current.

Sign-off time-outs in CI
------------------------

The convert, zero and wake benches had time-outs of 20, 10 and 20 minutes. A CI run on a two-core machine failed its spec check after 49 minutes, and CI printed only the end of its log, so the failed row was not seen. A run here restricted to two cores passed, with 18 minutes of spec check. A container can report more cores than its CPU quota grants, and signoff then starts more simulations than there are cores, each slower in proportion. The benches now keep signoff's own 30-minute time-out, doubled by patience = 2, and the Makefile passes signoff the number of cores that the CPU quota grants. Two fresh clones held to two cores both passed: one with two jobs (12 minutes of spec check), and one with eight jobs on the two cores (14 minutes).
