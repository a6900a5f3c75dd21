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

Reference matching
------------------

The first reference used m = 15 on the kit devices. The kit draws one mismatch sample for an m-multiplied device, scaled to a single finger's area, so the sink and source spread by 0.45 %. The large devices now use one width with nf fingers.
