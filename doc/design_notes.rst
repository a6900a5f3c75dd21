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

A sampling copier that starts to source 20 uA is a step load on VCOP. With a 3 uA error amplifier the rail rang by 30 mV for about 150 ns, and the sampled current was still 1.5 to 2.6 LSB off 91 ns after the transfer made. A larger decoupling capacitor made the ringing slower. The error amplifier now runs at 12 uA with a 0.8 pF Miller capacitor (loop_rail 61 degrees at tt), and the step-3 settling figure is 2 to 2.5 LSB at full scale.

Power-down leakage
------------------

At fast_hot the LVT pass device of the rail regulator (L = 0.5 um) leaked 0.55 uA with the full supply across it in power-down, and the macro drew 1.07 uA. A longer pass device cut the leakage but slowed the regulator. A regular-threshold PMOS in series, on in operation (10 mV drop) and off in power-down, stacks off the pass device instead. The macro draws 0.43 uA in power-down at fast_hot.

Zero-code offset at fast_hot
----------------------------

A zero input leaves every residue near plus or minus full scale, so the zero code is set by the accuracy of full-scale copies, and at fast_hot copiers 1 and 2 source 20 uA into copier 3 with little PMOS headroom (VCOP near 0.97 V). The zero code missed ±3 LSB at fast_hot in each of these attempts, and the row stays open:

1. Transfer switches 1, 2 and 4 um wide: -5.5, -5.5 and -6.5 LSB.
2. Memory capacitors from 0.24 and 0.16 pF to 0.51 pF each, with the zero bench corrected so that no current enters IIN: -4.5 LSB.
3. PMOS memory device 40 to 60 um wide with its replica (VCOP fell with it, no headroom gained, reverted), then PMOS cascode 32 to 64 um wide (margin at fast_hot 10 to 24 mV): -4.5 LSB.

The best figure is -4.5 LSB. Lowering J to 2 to 3 uA for the noise row moved it to -5.5 LSB. With mismatch, the zero code splits near +4 or -4 LSB according to the first decision, since each branch then runs through full-scale copies of one sign. Booster references that track the memory Vdsat and a rail regulator with more gain (it droops 10 to 15 mV under full load) are the next steps.

Sampled noise
-------------

The sampled noise is taken from .noise at zero residue, from 100 kHz to 10 GHz, once with the copier sampling and once with a holding copier feeding it. The figure is the noise of gm_n v(GN) + gm_p v(GP), summed on a noiseless probe so that the two gates' correlation counts. The first estimates added the two gates' noise linearly. The row missed 0.25 LSB in each attempt (worst corner first, then the range):

1. J of 3 to 4 uA, memory capacitors of 0.24 and 0.16 pF: 0.74 LSB (0.64 to 0.74).
2. Memory capacitors raised to 0.51 pF each: 0.68 LSB (0.58 to 0.68).
3. J lowered to 2 to 3 uA by the replica current: 0.54 LSB with the linear sum, 0.52 LSB (0.42 to 0.52) with the correlated sum.

In hold the noise is about 1.4 times the sampler's own, so the holding copier's channel noise and the noise of the rail are the next targets.
