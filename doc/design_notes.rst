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

A sampling copier that starts to source 20 uA is a step load on VCOP. With a 3 uA error amplifier the rail rang by 30 mV for about 150 ns, and the sampled current was still 1.5 to 2.6 LSB off 91 ns after the transfer made. A larger decoupling capacitor made the ringing slower. The error amplifier then ran at 12 uA with a 0.8 pF Miller capacitor (loop_rail 61 degrees at tt), and the step-3 settling figure was 2 to 2.5 LSB at full scale. The amplifier was later rebuilt for gain (see Rail regulator gain), and the figure became 1.3 to 1.4 LSB for a held +20 uA and 4.3 to 5.0 LSB for a held -20 uA. A faster loop (0.5 pF, 6 to 9 MHz) was tried and did not lower it, because the large mirror loads still rang the rail (see Rail ringing and the sampling copier, where the figure falls within ±0.5 LSB).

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

With the rail regulator and the memory well reworked (see Rail ringing and the sampling copier), copies settle within 0.5 LSB at every corner. On the extracted core the zero code then depends on the drawn copier's full-scale transfer errors (see Layout): the nominal code is -2.5, -2.5 and -1.5 LSB at tt, slow_cold and fast_hot, and 2 of the 30 mismatch samples are outside ±3 LSB (+3.5 and -3.5 at slow_cold). The same errors open the codes either side of mid-scale by 2 to 4 LSB (mid_scale_step, listed).

Either side of zero every residue runs through full-scale copies of one sign, so mid_scale_step reads about twice the difference between the +20 uA and the -20 uA transfer errors, summed over the transfers of a bit cycle. The charge that the sample switches leave on each gate was tried as the knob, on a bench with an extracted copier A holding ±20 uA into a schematic copier B (both with the changed sizes), at tt; the transfer errors were -0.23 and -0.57 LSB before:

1. GP's NMOS dummy 0.2 um long in place of 0.15: -0.74 and -1.90 LSB.
2. GN's NMOS dummy 0.2 um long: -1.26 and -1.60 LSB.
3. GP's NMOS sample switch 0.17 um and 0.16 um long in place of 0.15: -0.10 and -0.66 LSB, and -0.16 and -0.81 LSB.

The dummies cannot be shorter or narrower than they are (0.42 um by 0.15 um, the kit's least), and the switch lengths moved the -20 uA error in both directions by about 0.15 LSB, which is as large as the effect sought, so none was kept and the row stays listed with its figure.

Transfer errors at zero input
-----------------------------

The zero bench prints the error of every transfer of its conversion. A transfer's error is the current that the sampling copier sinks where its copy is used, less the current it sank when its sample switch opened, in LSB of 39.0625 nA, so a positive error means that the copy sinks more than it sampled. The bench saves the channel currents of both devices of each transfer switch (T13, T23, T1C and IN3) with the voltage across the switch, because the kit gives a device's channel current without its direction, and ``tools/camber_figures.py`` reads each current just before the sample switch that ends the step opens. Copiers 1 and 2 are read as copier 3 stops sampling in step 3, and copier 3 as copier 1 stops sampling in the next step 1. Copier 3's sampled current includes the reference at the pin current, so the reference's own error is carried in step 3. For each bit cycle the table also gives the residue error r(k+1) - 2 r(k) + (2b - 1) Iref, with r the current that copier 3 holds in step 1, and the sum of the acquisition and cycle errors referred to the input. No cell changes for this measurement.

At tt on the extracted copier, before the change described below, the zero input converted to 512, and copier 3 held -20 uA from cycle 1 on (``signoff sim -j 1 --samples 0 --out build/zero_probe signoff/camber_copier.toml zero --corner tt``, 2026-12-23 02:39 UTC, 130 s). The acquisition error was +0.50 LSB, and the errors referred to the input add up to +1.04 LSB. Errors in LSB:

.. list-table::
   :header-rows: 1

   * - cycle
     - copier 3 holds
     - step 1
     - copier 1 into the comparator
     - step 2
     - step 3
     - cycle error
   * - 0
     - +0.3
     - +0.27
     - +0.42
     - +1.08
     - +1.52
     - +0.40
   * - 1
     - -509.3
     - +0.31
     - +0.53
     - +0.92
     - +0.82
     - +0.57
   * - 2
     - -507.7
     - +0.48
     - +0.71
     - +1.17
     - +1.62
     - +0.86
   * - 3
     - -504.3
     - +0.53
     - +0.77
     - +1.18
     - +1.48
     - +0.81
   * - 4
     - -497.5
     - +0.50
     - +0.74
     - +1.19
     - +1.45
     - +0.79
   * - 5
     - -484.0
     - +0.56
     - +0.79
     - +1.20
     - +1.40
     - +0.63
   * - 6
     - -457.1
     - +0.59
     - +0.76
     - +1.22
     - +1.33
     - +0.46
   * - 7
     - -403.4
     - +0.68
     - +0.78
     - +1.29
     - +1.09
     - -0.05
   * - 8
     - -296.6
     - +0.84
     - +0.65
     - +1.35
     - +0.69
     - -0.88

The copier 1 column is its hold into the comparator in step 2, which enters only the decision. Later cycles are left out of the comparisons below, because from cycle 5 on the residue leaves full scale and each cycle weighs under 2 % of the first.

The other branch comes from the same deck rerun with ``ngspice -b`` and a current of -97.66 or +97.66 nA added at the input, the inputs of mid_scale_step (2026-12-23 02:42 UTC, 134 and 136 s). Copier 3 then holds +20 uA or -20 uA from cycle 1 on. The codes were 508 and 515, 2.0 LSB further apart than ideal, as the mid_scale_step row reads at tt. Referred to the input the errors add up to -1.31 and +0.90 LSB, a split of 2.21 LSB, of which cycles 0 to 4 carry 0.79, 0.56, 0.50, 0.23 and 0.10 LSB. The full-scale errors of cycles 2 to 4, averaged, are given below, by the current that the copier sampled:

.. list-table::
   :header-rows: 1

   * - step
     - copier
     - at +20 uA
     - at -20 uA
     - difference
   * - 1
     - 1
     - +0.54
     - +1.26
     - +0.72
   * - 2
     - 2
     - +1.20
     - +2.19
     - +0.99
   * - 3
     - 3, with the reference
     - +0.32
     - +1.42
     - +1.10

Every transfer carries part of the odd part, step 3 the most. The three differences add up to 2.8 LSB a cycle, against splits of 3.2 to 4.0 LSB in cycles 2 to 4. The rest is copier 3's change between its uses in steps 1 and 2, which copier 2 copies: +0.08 LSB a cycle while copier 3 sinks 20 uA and +0.87 to +1.00 LSB while it sources 20 uA. The candidates were judged as follows:

1. Copier 1 holding into the comparator in step 2 (T1C) opens about 0.9 LSB a cycle, but through copier 3 rather than through its own copy. Copier 1's hold into the comparator reads +0.75 and +0.51 LSB in the two branches, and its error in step 3 has the smallest odd part of the three. Copier 3's held current moves between steps 1 and 2 only while its PMOS carries the current, so the likely path is copier 1's 20 uA into the comparator's front end, which runs on VCOP. The rail was not saved in these runs.
2. Two holders feeding one sampler in step 3 do not either. Copier 2's error has about twice the even part of copier 1's (1.70 against 0.90 LSB), but an odd part of the same size.
3. The reference gives 0.27 LSB of the split. In operating points of the extracted reference, with its node held where copier 3 samples ±20 uA, the sink reads -0.01 LSB at 0.665 V and the source +0.28 LSB at 0.51 V against the pin current (2026-12-23 02:45 UTC, about 1 s). A sink and a source that are both high split the branches by their sum.
4. The extracted coupling from X onto the memory gates gives most of the rest, as the next test shows.

The copier bench cannot show the coupling, because its copiers A and B are camber_copier_open, which stays a schematic (see Layout), and only its second holder H is extracted. Its transfer figures, -0.15 and -0.75 LSB at tt (``signoff sim -j 1 --out build/base_copier signoff/camber_copier.toml copier --corner tt``, 2026-12-23 02:30 UTC, 32 s), are mostly the schematic's. A copy of that deck was run with all three copiers extracted and a 0 V source in series with each node X. The currents of those sources alternate from one time step to the next under trapezoidal integration, so each is averaged over the 10 ns before it is read. The extracted capacitors from X to GN and GP were deleted or doubled in the copy, and the table gives copier A's error at ±20 uA, with the extra memory capacitance off and on (runs of ``ngspice -b``, 2026-12-23 02:35 to 02:37 UTC and, for the series switch, 02:52 UTC, 37 to 45 s each):

.. list-table::
   :header-rows: 1

   * - X to GN and GP
     - extra capacitance
     - at +20 uA
     - at -20 uA
     - difference
   * - deleted
     - off
     - +0.59
     - +0.29
     - -0.30
   * - as extracted (0.46 and 0.53 fF)
     - off
     - -0.21
     - +0.89
     - +1.10
   * - doubled
     - off
     - -1.00
     - +1.49
     - +2.49
   * - deleted
     - on
     - +0.26
     - +0.26
     - 0.00
   * - as extracted
     - on
     - -0.10
     - +0.53
     - +0.63
   * - doubled
     - on
     - -0.46
     - +0.81
     - +1.27
   * - series switch (below)
     - off
     - +0.90
     - +0.57
     - -0.33
   * - series switch
     - on
     - +0.40
     - +0.38
     - -0.02

The odd part follows the coupling linearly while the even part hardly moves, as expected of the charge that X's swing between sample and hold (-0.155 V at +20 uA, +0.158 V at -20 uA) puts onto the gates through about 0.5 fF. As extracted, the coupling shrinks every held current by about 0.14 % against the copy without it. Deleting the two capacitors from the extracted copier in the branch decks above gave codes 508 and 514, errors referred to the input of -0.42 and -0.06 LSB, and a split of 0.36 LSB (2026-12-23 02:45 UTC, 143 s each), with splits of -0.02 to +0.06 LSB a cycle in cycles 2 to 4. The coupling therefore opens 1.85 of the 2.21 LSB at tt, and cycles 0 and 1 carry the remaining 0.37 LSB. Without the coupling the steps' own odd parts (-0.54, -0.26 and -0.05 LSB) and copier 3's PMOS hold between steps 1 and 2 (+0.9 LSB) cancel within 0.1 LSB a cycle.

About 0.3 fF of the coupling of each gate lay inside its two sample switches, between their X and gate stripes, where no routing change reaches it. The switches of each gate (XSNN with XSNP, XSPN with XSPP) now connect to a middle node (MN, MP), which a series NMOS switch (XSNX, XSPX, 1.68 um by 0.15 um) joins to X. The series switch opens last, on SLATE, the inverter after SDN (XD4P, XD4N), so the gate's switches open with X still behind them, as before. In hold the middle node floats, and X reaches the gate only through that node's capacitance of about 6 fF, against 0.7 to 1.2 fF from X. Extraction gives under 0.01 fF from X to GN, 0.08 fF from X to GP, and 0.49 fF from each middle node to its gate. The copier grew from 114.24 um by 149.8 um to 118.02 um by 154.6 um, and DRC and LVS pass (``signoff run signoff/camber_core_layout.toml``, 2026-12-23 03:28 UTC, 32 s). A half-size dummy on each middle node, driven by one more inverter, was tried and raised the even part of the error at ±20 uA by 0.6 to 0.9 LSB, so it was not kept.

With the series switch, at tt:

1. The branch decks, on the new extraction, gave codes 508 and 513 and errors referred to the input of -1.08 and -0.46 LSB, a split of 0.62 LSB (2026-12-23 02:52 UTC, 176 s). Cycles 0 and 1 carry 0.35 and 0.17 LSB of it. The odd parts of steps 1, 2 and 3 in cycles 2 to 4 are -0.45, -0.22 and +0.26 LSB.
2. The zero bench reads code 510, -1.5 LSB (``signoff sim -j 1 --samples 0 --out build/m_zero_tt signoff/camber_copier.toml zero --corner tt``, 2026-12-23 02:58 UTC, 171 s). The first decision went the other way than before, so copier 3 holds +20 uA from cycle 1 on, the branch with the larger offset.
3. The convert bench reads mid_scale_step 0.92 LSB at tt, against 1.97 in the last CI run, and 3.03 LSB at slow_cold, against 4.00 (``signoff sim -j 1 --out build/m_convert_tt signoff/camber_copier.toml convert --corner tt``, and the same at slow_cold, both from 2026-12-23 03:03 UTC, 14.1 and 13.7 minutes). The code errors at -18, -6, +8 and +18 uA are -1.02, -1.05, -0.37 and -0.18 LSB at tt (-0.02, -1.05, -0.37 and -1.02 before) and +0.08, -0.91, -0.31 and -0.88 LSB at slow_cold, and the converter draws 196 and 190 uA.
4. copier_settle_p and copier_settle_m read -0.23 and +0.14 LSB and copier_margin 94.4 mV (``signoff sim -j 1 --out build/m_copier_tt signoff/camber_copier.toml copier --corner tt``, 03:02 UTC, 71 s), against -0.23, +0.13 LSB and 94.4 mV before. copier_wide_settle_p and copier_wide_settle_m read -0.018 and +0.022 LSB, and copier_acquire_p and copier_acquire_m +0.002 and -0.002 LSB (copier_wide bench, 02:58 UTC, 141 s).

The even part of the errors grew with the series switch: in cycles 2 to 4 the errors of steps 1 and 2 average 1.54 and 1.99 LSB, against 0.90 and 1.70 before. The two branches now sit at -1.08 and -0.46 LSB, against -1.31 and +0.90, so the worst offset did not grow, but the zero input reads -1.5 LSB at tt where it read +0.5.

At slow_cold the series switch leaves most of the split. The zero bench reads code 509, -2.5 LSB (``signoff sim -j 1 --samples 0 --out build/m_zero_sc signoff/camber_copier.toml zero --corner slow_cold``, 2026-12-23 03:20 UTC, 144 s), and its deck rerun with ∓97.66 nA at the input gives codes 507 and 515, errors referred to the input of -2.01 and +0.71 LSB and a split of 2.72 LSB (03:24 and 03:26 UTC, 139 and 168 s). Cycles 0 to 3 carry 0.97, 0.86, 0.55 and 0.23 LSB of it. In cycles 2 to 4 the odd parts of steps 1 and 2 are +1.01 and +1.56 LSB and that of step 3 -0.02 LSB, and in cycles 1 to 4 copier 3's change between steps 1 and 2 is -0.15 LSB while it sinks 20 uA and +0.52 to +1.30 LSB while it sources 20 uA. In cycle 0 the odd part of step 3, where copier 3 first samples full scale with its extra capacitance, is 1.71 LSB, against 0.48 LSB at tt. The copier bench reads copier_settle_p and copier_settle_m -0.45 and +0.48 LSB at slow_cold (03:20 UTC, 36 s), against -0.40 and +0.45 LSB in the last CI run, and copier_margin 112 mV against 114 mV. The series switch adds about half a switch's resistance to the sampling loop, which fits the small loss of settling. copier_wide_settle_p and copier_wide_settle_m read -0.095 and -0.012 LSB, and copier_acquire_p and copier_acquire_m +0.002 LSB (03:22 UTC, 124 s).

The fixed-seed mismatch samples 1 to 10 of the zero bench at slow_cold read -1.5, -6.5, -3.5, +1.5, +1.5, -1.5, +2.5, -2.5, -5.5 and +0.5 LSB, three outside ±3 LSB, against five (samples 3, 4, 7, 8 and 10, from -6.5 to +6.5 LSB) in the last CI run (``signoff sim -j 2 --out build/m_mismatch_sc signoff/camber_copier.toml zero --corner slow_cold --samples 10``, 2026-12-23 03:29 UTC, 14.8 minutes). The spread narrowed on the positive side, but the nominal code moved from +1.5 to -2.5 LSB, so zero_code_mismatch stays missed.

At fast_hot the zero bench reads -0.5 LSB, against -1.5 before (03:46 UTC, 152 s), copier_settle_p and copier_settle_m -0.06 and +0.14 LSB with copier_margin 51.5 mV, against -0.06, +0.14 LSB and 51.7 mV (03:44 UTC, 35 s), and the copier_wide rows are within 0.033 LSB (03:44 UTC, 78 s). The convert bench reads mid_scale_step -0.03 LSB, against 0.97, and code errors of -1.20, -1.19, -0.33 and -0.00 LSB at -18, -6, +8 and +18 uA, against -0.20, -0.18, +0.54 and -0.04 LSB (03:44 UTC, 14.5 minutes).

The split at slow_cold is taken apart in the next section.

These runs came before the tolerance study (see Simulator tolerance) and ran at ngspice's default reltol, so each absolute error above is known to about half an LSB, while the comparisons between decks run at one tolerance hold.


The split at slow_cold
----------------------

The zero deck at slow_cold (``signoff sim -j 1 --samples 0 --out build/sp_zero_sc signoff/camber_copier.toml zero --corner slow_cold`` at 271c91a, 2026-12-23 08:37 UTC) was rerun with ``ngspice -b`` and +97.66 or -97.66 nA at the input, once as it was and once with X1, X2, X3, VCOP, VWELL, copier 3's gates and drains and the transfer enables saved (08:37 to 08:48 UTC, about 150 s a run). Both gave codes 515 and 507, errors referred to the input of +0.98 and -2.12 LSB and a split of 3.10 LSB (2.72 LSB in the runs of 03:24 UTC, within the scatter of the default tolerance).

In the branch where copier 3 sources 20 uA, copier 2 took 0.90, 3.38, 2.21 and 1.02 LSB less from copier 3 in step 2 than copier 1 took in step 1 of cycles 1 to 4, and 0.13 to 0.15 LSB less in the other branch. The saved nodes show why. T13 broke at 2 td and T23 made at 3 td, so for one td (2.4 to 2.9 ns at slow_cold) copier 3's held current had no path, and it lifted X3 from 0.79 to 1.11 V. Copier 2 samples nothing in step 1, because a copier with no transfer switch closed is kept in sample, so its node sat at 0.65 V. When T23 made, its node jumped, swung to 1.16 V and rang with a period near 30 ns, and its current was still moving when S2 opened.

Copier 3's held current is a current that must always flow, like the input and the unused reference, so T23 now makes at td, before T13 breaks, with an or2b_1 on taps 1 and 2 as IN3 has. Between td and 2 td copier 3 feeds copier 2's sampling node while copier 1, already holding, still takes its own copy, and X3 no longer floats. The branch decks on the new netlist gave:

.. list-table::
   :header-rows: 1

   * - corner
     - referred to the input, +97.66 nA
     - referred to the input, -97.66 nA
     - codes
     - split before
   * - tt
     - -0.585
     - -1.176
     - 513, 508
     - 0.589
   * - slow_cold
     - +0.695
     - -2.123
     - 515, 507
     - 3.098
   * - fast_hot
     - -0.729
     - -0.435
     - 513, 508
     - -0.296

(runs from 08:52 to 09:05 UTC, tt and fast_hot unchanged within 0.003 LSB). At slow_cold copier 2's shortfall in cycles 1 to 4 fell to 0.90, 1.25, 1.01 and 0.74 LSB. The phase bench at tt reads td of 1.410 to 1.724 ns with no event out of order, and the flow has no violation, with taps of 2.534 to 2.841 ns at the slow Liberty corners (``signoff sim -j 1`` of the phase and flow benches, 09:08 UTC). The convert bench reads mid_scale_step 3.00 LSB at slow_cold, codes 505 and 513, against 3.99 LSB in the last CI run (``signoff sim -j 1 --out build/sp_conv_sc signoff/camber_copier.toml convert --corner slow_cold``, 09:08 to 09:16 UTC). The phase bench counts the make of T23 in the slot of the steering makes.

What remains of the split has three parts. First, the odd part of the copies of steps 1 and 2 changes sign between the corners. Averaged over cycles 2 to 4 of the branch decks with the new netlist, by the current that the copier sampled, in LSB:

.. list-table::
   :header-rows: 1

   * - corner
     - step 1 at +20 uA
     - step 1 at -20 uA
     - step 2 at +20 uA
     - step 2 at -20 uA
     - step 3 at +20 uA
     - step 3 at -20 uA
   * - tt
     - +1.70
     - +1.25
     - +1.97
     - +1.69
     - +0.56
     - +0.78
   * - slow_cold
     - +0.32
     - +1.35
     - +0.52
     - +1.83
     - -0.11
     - -0.03
   * - fast_hot
     - +2.48
     - +1.16
     - +3.21
     - +1.76
     - +1.21
     - +1.84

Half the difference between the signs is +0.23 and +0.14 LSB at tt, -0.52 and -0.66 LSB at slow_cold, and +0.66 and +0.73 LSB at fast_hot for steps 1 and 2. A change to the sample switches or their dummies moves this part alike at every corner, so it cannot bring slow_cold and fast_hot within a few tenths of an LSB of zero together. Second, copier 3 still gives copier 2 0.7 to 1.0 LSB less than copier 1 while it sources 20 uA, at every corner, and about 0.1 LSB while it sinks. In that branch the comparator's follower XMCN sources copier 1's 20 uA from VCOP through step 2. A copy of the tt branch decks with the comparator on a copy of VCOP filtered over 1 us (an experiment, not a circuit) read 0.61 to 0.74 LSB against 0.71 to 0.85 LSB, so the comparator's load on the rail is a small part of it. Third, copier 3's first step 3, two clocks with its extra capacitance, reads +0.65 LSB at -20 uA and -1.19 LSB at +20 uA at slow_cold, against +0.77 and +0.38 LSB at tt and +1.30 and +1.19 LSB at fast_hot.

Copier 2 holding through step 1 instead of sampling nothing was tried in a copy of the slow_cold decks, with an ideal gate on S2's enable. Its node ran to a rail in step 1 and in acquisition, and the first step 2 was 139 LSB off, so it was not kept.

The second part had a cause that could be mended. A copy of the tt branch deck with copier 3's memory device currents and its well saved (09:20 UTC) showed its PMOS current falling from 528.11 to 527.44 LSB between the ends of steps 1 and 2, while its gate moved against VCOP by 0.019 mV, worth about 0.2 LSB, and the well rose against VCOP by 0.6 mV. The three copiers and the dump pair shared one memory well, and the drains of the PMOS memory devices sit in it. When copier 2 starts to sample and copier 1 is released, their drains swing by tenths of a volt and kick the shared well through their junctions, and the held PMOS current of copier 3 follows at about 60 nA per mV (see Memory well). Each copier now has a well of its own (camber_well), so a copier in hold sees only its own drain, which stands still. In copies of the branch decks with three such wells (7 pF each, 09:23 to 09:28 UTC), copier 3's change between steps 1 and 2 fell to 0.03 to 0.15 LSB at tt and 0.02 to 0.48 LSB at slow_cold, and the splits became -0.15, +1.98 and -0.97 LSB at tt, slow_cold and fast_hot. On its own well, though, the holding copier of the rail bench read rail_supply_m -0.254 LSB at fast_hot, just over the limit (09:27 UTC). With 14 pF on each well (85 um by 85 um) it reads -0.173 LSB, and rail_load_p and rail_load_m -0.240 and -0.343 LSB, against -0.360 and -0.474 LSB in the last CI run (09:32 UTC). A smaller READY switch on the well did not help (-0.252 LSB). The final wells gave:

.. list-table::
   :header-rows: 1

   * - corner
     - zero_code
     - referred to the input, +97.66 nA
     - referred to the input, -97.66 nA
     - codes
     - split
   * - tt
     - -0.5
     - -1.114
     - -0.893
     - 513, 508
     - -0.221
   * - slow_cold
     - -1.5
     - +0.118
     - -1.789
     - 514, 507
     - +1.908
   * - fast_hot
     - -0.5
     - -1.204
     - -0.153
     - 513, 509
     - -1.051

(``signoff sim -j 1 --samples 0`` of the zero bench at each corner and the branch decks from its decks, 09:32 to 09:35 UTC). The split now spans about 3 LSB from slow_cold to fast_hot, which is the first part, the odd part of the copies of steps 1 and 2 changing sign with the corner. The slow_cold end still misses mid_scale_step.

Mismatch at slow_cold
---------------------

At slow_cold the zero code of the ten mismatch samples spreads from -5.5 to +1.5 LSB, against -1.5 to +0.5 LSB at tt and fast_hot (CI run of a fresh clone of 04e0a8a, 2026-12-23 from 17:39 UTC). Copies of the decks of the three samples outside ±3 LSB were rerun with ``ngspice -b`` and the mismatch of one block turned off (``.param MC_MM_SWITCH=0`` inside its subcircuits, so every other device keeps its draw), 18:30 to 18:45 UTC:

.. list-table::
   :header-rows: 1

   * - sample
     - as run
     - no comparator mismatch
     - no copier mismatch
     - no reference mismatch
     - no bias or well mismatch
   * - 2
     - -5.5
     - +0.5
     - -1.5
     - -5.5
     - -5.5
   * - 6
     - -4.5
     - -4.5
     - +0.5
     - not run
     - not run
   * - 7
     - -3.5
     - -3.5
     - -1.5
     - not run
     - not run

The copiers' mismatch sets samples 6 and 7. In sample 2 both the comparator's and the copiers' mismatch take part, and turning off either one brings the code within ±3 LSB. The copiers' mismatch moves the code through the same odd part of the transfers that splits the nominal code at slow_cold (see The split at slow_cold), so the two misses have one cause there. The comparator's offset at slow_cold has not been referred to its input current yet.

Sampled noise
-------------

The sampled noise is taken from .noise from 100 kHz to 10 GHz, once with the copier sampling and once with a holding copier feeding it. The figure is the noise of gm_n v(GN) + gm_p v(GP, VCOP), summed on a noiseless probe so that the two gates' correlation counts. The first estimates added the two gates' noise linearly. The row missed 0.25 LSB in each attempt (worst corner first, then the range):

1. J of 3 to 4 uA, memory capacitors of 0.24 and 0.16 pF: 0.74 LSB (0.64 to 0.74).
2. Memory capacitors raised to 0.51 pF each: 0.68 LSB (0.58 to 0.68).
3. J lowered to 2 to 3 uA by the replica current: 0.54 LSB with the linear sum, 0.52 LSB (0.42 to 0.52) with the correlated sum.

These figures were taken at zero residue, with the PMOS gate read against ground. Both were wrong. The memory capacitor returns the PMOS gate to VCOP, so the rail's own noise moves gate and source together and is not held; read against ground, it counted in full. And a class AB copier holding 20 uA has several times the gm that it has at J, so zero residue is the quietest case, while a zero input keeps most residues near full scale. The bench now reads the PMOS gate against VCOP and takes the worst of held currents of -20, 0 and +20 uA. At zero residue the figure is about 0.3 LSB. At full scale it is 1.2 to 1.4 LSB, with the sample switch, the memory device and the bias lines each giving a similar share in a breakdown of .noise at fast_hot (-20 uA in sample, on the circuit before the regulator change).

Three attempts were then made at the row as it is now defined, each run in the copier bench at every corner (figures tt, slow_cold, fast_hot, in LSB, from 1.28, 1.19 and 1.41):

1. Bias line filters (see Bias line noise): 1.07, 0.92 and 1.14.
2. The faster rail regulator and the memory well returned to the rail (see Rail ringing and the sampling copier): 1.02, 0.86 and 1.12. A breakdown at fast_hot then gave the memory devices of the sampler and of the holder 27 and 13 nA, the sample switches 13 and 9 nA, the boosters 8 nA and the regulator 7 nA.
3. Larger memory capacitors. At 24 um by 24 um the figures were 0.79, 0.66 and 0.90, but the sampler was still 1.1 to 2.7 LSB from settled 91 ns after the transfer. At 32 um by 32 um they were 0.67, 0.55 and 0.78, with 1.9 to 3.8 LSB unsettled.

Sample switches three times wider, longer booster mirror devices, and a larger regulator input pair with a larger VREF capacitor did not lower the figure (the longer mirror devices also cut the booster's output swing). The circuit keeps 20 um by 20 um capacitors, twice the quiescent current (the replica carries 5.6 uA, which starts the sampling loop faster) and booster references of 0.25 V, which keep the memory devices 50 to 70 mV further into saturation at fast_hot.

The row is out of reach with this copier at this clock. In sample a class AB copier holds both memory gates on its node X, so the loop charges both memory capacitors and the node's own capacitance, while at full scale only one device carries the current. The settling time constant is tau = (Cn + Cp + Cx)/gm, with gm = gm_n + gm_p, and the sampler's held noise is gm sqrt(gamma kT/(Cn + Cp + Cx)), plus the holding copier's channel noise over the sampler's bandwidth. At fast_hot with -20 uA held, where B samples with its NMOS, gm is 359 uS and Cn, Cp and Cx are 0.93, 0.82 and 0.29 pF, so tau is 5.7 ns. With the gamma of 2.0 that the kit gives this NMOS (see Sampled noise by device), that is 25 nA, and the breakdown reads 26 nA of thermal noise from the sampler's NMOS. A quarter LSB (9.8 nA) for sampler and holder together needs at least 7 times the capacitance at the same gm, a time constant near 40 ns, and 2.3 time constants in the 91 ns window. The figure is also above the 0.5 LSB per full-scale transfer that the binding ENOB row needs by the earlier estimate, which the model must now show.

Sampled noise by device
-----------------------

``make noise CORNER=...`` runs the copier bench once through signoff and gives you the bench's two .noise runs broken down by device, at held currents of +20 and -20 uA, integrated from 100 kHz and from 2 MHz (``tools/copier_noise.py``, tables in ``build/noise/CORNER/tables.md``). Each device's integrated noise is taken from ngspice's per-device summary, and the devices are summed by group in variance. The tool stops if the groups do not add up to the total. In the sample run copier A is the sampler. In the hold run B is the sampler and A the holder. The figures below come from ``make noise`` at fast_hot, tt and slow_cold on 2026-12-22 (21:59, 22:00 and 22:02 UTC), on the copier as it stood before the switched capacitance (20 um memory capacitors), on the schematic of the bias block, the switches and copiers A and B, with copier H and the reference extracted. The hold runs at -20 uA read 42.0, 39.6 and 30.8 nA, within 0.1 nA of the copier bench.

.. list-table:: Held noise at fast_hot from 100 kHz (nA rms)
   :header-rows: 1

   * - group
     - sample +20 uA
     - sample -20 uA
     - hold +20 uA
     - hold -20 uA
   * - sampler memory NMOS
     - 25.5
     - 4.1
     - 4.5
     - 28.0
   * - sampler memory PMOS
     - 4.1
     - 10.2
     - 11.5
     - 4.5
   * - sampler cascodes
     - 2.3
     - 1.9
     - 2.8
     - 3.7
   * - sampler switches, dummies and driver
     - 15.6
     - 9.7
     - 8.9
     - 12.7
   * - sampler boosters
     - 4.6
     - 8.9
     - 10.0
     - 5.0
   * - holder memory NMOS
     -
     -
     - 22.9
     - 5.8
   * - holder memory PMOS
     -
     -
     - 4.0
     - 12.3
   * - holder boosters, cascodes and switches
     -
     -
     - 6.2
     - 11.3
   * - other copiers
     - 2.1
     - 3.1
     - 2.0
     - 2.3
   * - input and transfer switches
     - 4.7
     - 2.8
     - 0.8
     - 1.2
   * - bias legs, booster references, wells and dump
     - 2.0
     - 6.7
     - 6.8
     - 6.9
   * - regulator and its replica
     - 9.2
     - 19.2
     - 14.9
     - 19.7
   * - reference
     - 1.4
     - 2.0
     - 0.7
     - 2.8
   * - bench sources
     - 0.3
     - 0.2
     - 0.0
     - 0.0
   * - total
     - 32.5
     - 27.1
     - 34.6
     - 42.0
   * - total from 2 MHz
     - 31.5
     - 26.2
     - 32.9
     - 40.8
   * - memory devices' 1/f noise
     - 9.2
     - 1.3
     - 9.2
     - 9.3

.. list-table:: Held noise in the hold runs at tt and slow_cold from 100 kHz (nA rms)
   :header-rows: 1

   * - group
     - tt, +20 uA
     - tt, -20 uA
     - slow_cold, +20 uA
     - slow_cold, -20 uA
   * - sampler memory NMOS
     - 4.2
     - 26.8
     - 3.8
     - 24.5
   * - sampler memory PMOS
     - 11.0
     - 4.1
     - 10.4
     - 3.8
   * - sampler switches, dummies and driver
     - 8.6
     - 11.5
     - 7.4
     - 7.7
   * - sampler cascodes and boosters
     - 7.5
     - 5.1
     - 6.0
     - 4.0
   * - holder memory NMOS
     - 22.3
     - 5.5
     - 21.4
     - 4.9
   * - holder memory PMOS
     - 3.6
     - 11.9
     - 3.2
     - 11.4
   * - holder boosters, cascodes and switches
     - 4.8
     - 8.6
     - 4.0
     - 6.7
   * - regulator and its replica
     - 16.2
     - 19.7
     - 12.4
     - 6.0
   * - bias, reference, other copiers, switches and sources
     - 5.8
     - 6.3
     - 4.7
     - 5.2
   * - total
     - 33.2
     - 39.6
     - 29.6
     - 30.8
   * - total from 2 MHz
     - 31.6
     - 38.4
     - 27.9
     - 29.3

The excess belongs to the NMOS memory device, not to the act of sampling. Its drain thermal noise in the kit's model is 4kT gamma gm with gamma 1.8 to 2.0 at 22 uA (slow_cold to fast_hot), against 0.73 to 0.78 for the LVT PMOS at the same current, taken from each device's density in the flat part of its transfer. At 22 uA the NMOS also has 1.4 times the PMOS's gm, so it gives 3.5 to 3.6 times the PMOS's noise power. The sampler is the loud copier when its NMOS carries the current, and at +20 uA in hold it is the holder's NMOS (22.9 nA at fast_hot) that leads, with the sampler's PMOS at 11.5 nA. The earlier reading of a gamma near 3.8 for the sampler and 0.9 for the holder was this NMOS and PMOS pair seen with one gm. The NMOS also carries 9 to 11 nA of 1/f noise counted from 100 kHz and 7 to 9 nA counted from 2 MHz, because its flicker density equals its thermal density near 1 MHz (fast_hot) and the loop passes both up to about 30 MHz.

The sampler's non-conducting memory device gives 2.7 to 4.5 nA. With its channel and flicker noise switched off (a copy of the kit's device in which only the noise parameters tnoimod, ntnoi, noia, noib and noic change, used by a copy of camber_copier_open in the sampler's place), the totals fell by 0.15 to 0.31 nA in every run at every corner, and the operating point did not move.

Most of the third of the variance that the earlier breakdown left unassigned comes from the rail. The regulator and its replica give 19.7 nA at fast_hot in hold at -20 uA, 22 % of the variance, with a density that peaks at 20 to 30 MHz. The holder's boosters and cascodes give 11.3 nA and the bias lines 6.9 nA. The sample switches' noise lies mostly between 20 and 300 MHz, beyond the sampling loop's bandwidth, and gives 7 to 16 nA.

The sampling loop peaks in one case only. At fast_hot and tt the transfer from the conducting memory device's drain noise to the held current falls like one pole. The capacitances were measured at 10 MHz with the sampler's switches open and its gates kept at their sampled voltages.

.. list-table:: Sampling loop at fast_hot
   :header-rows: 1

   * - run
     - gm_n + gm_p (uS)
     - Cn + Cp + Cx (pF)
     - 1/(2 pi tau) (MHz)
     - -3 dB (MHz)
     - 1/(4 tau) (MHz)
     - noise bandwidth (MHz)
   * - sample +20 uA
     - 367
     - 1.95
     - 30.0
     - 30.3
     - 47.1
     - 43.0
   * - sample -20 uA
     - 247
     - 1.85
     - 21.3
     - 17.8
     - 33.4
     - 28.8
   * - hold +20 uA
     - 249
     - 1.81
     - 21.9
     - 23.3
     - 34.4
     - 36.5
   * - hold -20 uA
     - 359
     - 2.03
     - 28.2
     - 35.6
     - 44.3
     - 54.8

At tt the noise bandwidths are 0.88 to 1.20 times 1/(4 tau). At slow_cold the sample run at +20 uA has the only peak, 0.73 dB at 10 MHz, with its -3 dB point at 21 MHz against 29 MHz for one pole, and the hold run at -20 uA has 1.06 times 1/(4 tau). At fast_hot the noise bandwidths are 0.86 to 1.24 times 1/(4 tau), so the extra bandwidth in hold at -20 uA raises the memory devices' share of that figure by 11 % in rms.

Low-frequency noise is a small part. At every corner and held current 4 to 11 % of the held variance lies below 2 MHz. A memory device's noise n(t) is held as -n(ts) when its copier samples at ts and comes back as +n(tu) when the held current is used at tu, so the error is n(tu) - n(ts), whose density is S(f) 4 sin^2(pi f dt) with dt = tu - ts. The bench counts each copier's noise twice, once as sampler and once as holder, so against the bench each count would carry 2 sin^2(pi f dt). Applied to the memory devices' noise, with dt of one clock (100 ns) or two (200 ns), the hold run at -20 uA would read 40.6 or 40.2 nA at fast_hot, 38.2 or 37.8 nA at tt and 29.9 or 28.6 nA at slow_cold. The bench's figures are not weighted.

No change within the copier removes the excess without costing settling. The NMOS's gamma belongs to the kit's model and does not depend on the memory device's role. The other large shares come from the rail regulator in the bias block and from the sample switches, whose noise reaches the held current above the loop's bandwidth. An NMOS memory device of another type would shift X and the class AB quiescent current, so it needs the replica in the bias block and the drawn copier changed with it.

Rail regulator gain
-------------------

The memory capacitor holds the PMOS gate to VCOP, but the well does not follow VCOP, so a rail change between sample and hold moves a held PMOS current through the body effect. The first regulator had a loop gain of only 5.5 at fast_hot, because its LVT load devices (2 um by 1 um) sat in triode 0.32 V under VDDA. 20 uA more load on VCOP then moved the rail by 6.7 mV and a held -20 uA by -5.0 LSB (rail bench).

The error amplifier's loads became 64 um by 8 um, for a loop gain of 35 to 90 (loop bench, 10 Hz). Two steps on the way failed. A 6 uA tail with a 1.25 pF Miller capacitor gave a 2.6 to 3.5 MHz loop, and the copier bench then read 12 to 27 LSB of error 91 ns after the transfer. A 16 um by 4 um input pair coupled every rail step through its gate capacitance into VREF, which moved by 9 mV. The kept amplifier has a 12 uA tail, a 4 um by 2 um input pair, and a 0.8 pF Miller capacitor with 15 kOhm in series, which puts the zero in the left half-plane (loop_rail 73 to 87 degrees, 4.5 to 6.4 MHz). The replica now carries J itself on a 0.4 pF capacitor, so VREF is stiff and charges quickly after power-down. The load step still moved a held -20 uA by up to 0.7 LSB at slow_cold and fast_hot, where the loop gain is 35 to 60. The large loads were later replaced, and the well returned to the rail instead (see Rail ringing and the sampling copier, and Memory well).

Quiescent current
-----------------

With the old regulator's low gain, VCOP sat about 25 mV above its reference at fast_hot, and the copier bench's margin of 17 mV there depended on it. With the gain raised, VCOP fell to 0.937 V and the margin to -5 mV. Five mirror units now feed a full-size replica, which carries 2.8 uA. A sampling copier at zero input then carries 2.5 to 2.6 uA at tt and fast_hot (operating point of the loop bench), VCOP is 0.96 V at fast_hot, and the margin there is 21 mV.

The replica now has ten mirror units and carries 5.6 uA. A sampling copier's loop starts from the quiescent gm, so the larger current shortens the start of every transfer, and VCOP rises to 1.35 V at slow_cold, still 0.27 V under the supply (copier bench).

Memory well
-----------

With the memory wells on VDDA, a 1 mV step on VDDA between sample and hold moved a held -20 uA by -1.2 to -1.8 LSB (rail bench on the circuit before the change). The memory PMOS devices, the replica and the dump pair now share a well fed from VDDA through a long PMOS in triode (about 1.5 MOhm) and held by 7 pF of gate capacitance, so the well follows VDDA over about 10 us. Power-down leaves it at VDDA, so the wake-up is unchanged. The same step now moves a held current by 0.16 LSB or less.

That well still stood still while VCOP moved, so every load step on the rail moved the held PMOS currents through the body effect, at about 60 nA per mV for a held -20 uA. The well's 7 pF is now a MIM capacitor returned to VCOP, so the well follows the rail at once and VDDA only over about 10 us. The replica must not see this: with its PMOS on the same well, a rail step lifted VREF through the replica's own body effect, and the loop bench read the rail loop's phase as more than 360 degrees. The replica sits on a well of its own, filtered from VDDA to VSSA as before. On release from power-down VCOP rises by about 1 V, which the capacitor would carry onto the well, so a PMOS switch holds the well at VDDA until READY (bias block port READY from the sequencer). With the well on the rail, rail_load_m went from -0.70 and -0.72 LSB at slow_cold and fast_hot to -0.26 and -0.49 LSB (rail bench, schematic copiers). In the final run, on the extracted copiers and with the bias change below, rail_load_p and rail_load_m read -0.59 and -0.60 LSB at fast_hot (listed), and -0.27 LSB or less at tt and slow_cold.

At fast_hot that load step moved VCOP by 2.7 mV against 0.6 mV at tt, and the loop gain at 10 Hz was 9.4 (loop bench). The operating point showed why: the LVT pass device needs only 0.4 V of gate drive there, so PG sat 0.4 V under VDDA, and the 16 um by 2 um output load of the error amplifier, with 0.36 V of Vdsat, was at the edge of triode (its output conductance ten times the diode's). Loads of 16 um by 4 um made it worse (loop gain 6.0, a larger Vdsat). Loads of 48 um by 2 um (Vdsat about 0.2 V, a gate a quarter of the 64 um by 8 um that rang the rail) raise the loop gain at fast_hot to 13.1, with 100 to 120 degrees of phase margin at 6 to 14 MHz; the droop fell to 1.4 mV and rail_load_p and rail_load_m to -0.31 and -0.42 LSB at fast_hot (rail and loop benches, signoff sim of 2026-12-22 05:10 UTC). copier_settle_p and copier_settle_m did not move.

The three copiers and the dump pair then shared that well, and the drains of the PMOS memory devices, which sit in it, kicked it whenever a copier started to sample or was released, so one copier's held current moved with its neighbours' swings. Each copier now has a well of its own (camber_well), with 14 pF to VCOP, the same filter from VDDA and its own READY switch, and the bias block keeps the shared filter for the dump pair alone. The larger capacitor holds the well closer to VCOP: on the rail bench at fast_hot rail_supply_m reads -0.173 LSB and rail_load_m -0.343 LSB, and at ff, 1.62 V, -20 C rail_supply_m reads -0.121 LSB (see The split at slow_cold).

Bias line noise
---------------

A .noise breakdown of the held current at fast_hot (held -20 uA, B sampling from A) gave the bias diodes of BN and BP (XDBN, XMBP, XMBN, XDBP) 20, 17, 11 and 10 nA of the 54 nA, more than the memory devices. Those lines carried only their wiring and the mirror gates, so their noise reached the boosters, the replica and the regulator tail over tens of megahertz. About 3 pF of MOS gate now sits on BN and on BP, and the booster references VBN and VBP have 0.8 pF in place of 0.13 pF. The bias devices left the top of the breakdown, and the figure fell from 1.41 to 1.14 LSB at fast_hot.

Rail ringing and the sampling copier
------------------------------------

With the rail regulator's 64 um by 8 um mirror loads, the mirror node carried about 5.6 pF, and its pole and zero near 2 MHz made the rail ring for 150 to 200 ns after each step load (a sampling copier that starts to source 20 uA dips VCOP by 30 to 45 mV). A class AB copier in sample holds both gates on its node, so when the rail moves the node follows the conducting side and the other gate's capacitor takes the difference: the memorised current is off by about C dVCOP/dt at the moment the switch opens (0.7 pF and 0.14 mV/ns gave 2.4 LSB at tt). With an ideal rail the same copier was within 0.5 LSB 55 ns after the transfer. Larger decoupling capacitors (5 and 10 pF) made the ringing slower, as before. The mirror loads are now 16 um by 2 um and the tail 24 uA, for a loop of 8 to 16 MHz with 100 to 124 degrees in hold (loop bench); the rail settles without overshoot, and copier_settle_p and copier_settle_m are within ±0.5 LSB. The lower DC gain costs load regulation, which the well's return to the rail makes mostly harmless to the held currents (see Memory well).

Copier bench operating point
----------------------------

The copier bench's sampling enables started low, so its operating point had every sample switch open and every memory gate floating. The first nanoseconds then moved the well and the rail by several millivolts, which relaxed over microseconds and read as settling error in the next cycles. The sampling enables now start high, so the operating point is the sampling state.

Settling figure
---------------

The settling figure compared the sampling copier's current 91 ns after the transfer with its current 294 ns after it. At fast_hot the holding copier's current droops by up to 0.5 LSB over those 203 ns (sample switch leakage), and the sampler follows it, so the droop read as settling error. The figure now takes the sampler's current less what the two holding copiers carry, at both times, and the bench prints the droop apart (droop_p_lsb, droop_m_lsb) for the model.

Run time of the converter decks
-------------------------------

The converter decks are dominated by the phase delay's 600 kit-cell transistors (of 863 in the core), which switch at every clock edge. On this machine a zero run took 580 CPU-seconds at tt under load, against 27 s in the earlier bench table. KLU (.options klu) cut it to 358 s and a 5 ns ceiling on the time step to 273 s, with the same code (zero bench at tt, 6.6 us). KLU breaks .noise, so it is set only in the converter decks.

A zero run at tt alone (8 cores, nothing else running) then took 282 s: 9,072 accepted and 2,767 rejected time points, 48,614 Newton iterations, 213 s of it in device evaluation, about 190 time points in the 8 ns after each rising clock edge and almost none between edges. A larger trtol changed nothing, so ngspice's charge tolerance (chgtol, 1e-14 C by default) sets the step at the edges. Against runs with chgtol at 1e-15 C, with and without a 1 ns step ceiling (code 509 each), the zero code at tt was unchanged with 3e-14 and 5e-14 C (30,473 and 24,403 iterations) and moved by 4 LSB with 1e-13 C, with and without Gear integration. With 5e-14 C the zero codes at slow_cold and fast_hot and all six codes of the convert bench at tt were those of the last full run (convert at tt wrote 23,788 time points against 48,714). The converter decks now set chgtol=5e-14.

The whole signoff run of the models configuration then took 31 minutes wall and 220 CPU-minutes on the eight cores (2026-12-22, 05:40 to 06:12 UTC, with four more zero runs at low priority beside it), against 60 minutes and 388 CPU-minutes before. The zero bench took 3.9 minutes at tt, the convert bench 19.3 and the wake bench 10.4. On two cores of this speed that is still about 110 minutes, so the phase delay's cost remains the open item of CI time. With the model, logic and flow benches and the planted model fault added, the whole run took 32 minutes wall and 135 CPU-minutes on this machine's eight cores (2026-12-22, 15:02 UTC), and 35 minutes and 160 CPU-minutes in the next run (15:41 UTC), where the convert bench took 9.6 minutes at tt, a zero run 2.1 and the model bench 8.3.

The whole signoff run of the models configuration took 60 minutes wall and 388 CPU-minutes on this machine's eight cores (2026-12-22, 01:42 to 02:43 UTC), with one more simulation job beside it. The zero bench took 7 to 9 minutes a run, so its 33 runs took about two thirds, and the convert bench 41 to 45 minutes a corner after the step across mid-scale was added to it. Within CI's 120 minutes this fits on eight cores but not on two. The earlier estimate of 27 s a zero run came from a faster machine; a lighter phase delay (fewer cells switching at each edge) is the way to bring the converter decks back near the 30 minutes that CI aims at.

Of the about 1,200 transistors in a converter deck, 306 were the three extracted copiers and 168 the extracted reference, and Magic writes every finger and every dummy as a device of its own. 52 of these dummies have all four terminals on one net, so they carry no current and no charge. The models configuration now simulates the copier and the reference from ``make extracted``, which takes Magic's extraction (``signoff extract`` on the layout configuration) and drops those dummies and merges the fingers that share two nets, a gate, a body, a model and a size into one instance (``tools/merge_extracted_devices.py``). The merged instance carries the fingers' junction areas and perimeters, summed by net and shared evenly, with m for the current and the kit's mult for the mismatch, which the kit scales by 1/sqrt(l·w·mult). This leaves 49 instances of 102 in a copier and 52 of 168 in the reference, and the layout configuration keeps Magic's own extraction for LVS and its own benches.

With one nfet_01v8 of W 5 um and L 1 um at 0.7 V gate and 0.9 V drain, 30 seeds gave a relative spread of the drain current of 0.84 % as one instance with m and mult of 10, against 0.82 % as ten fingers, with means within 0.1 % (plain ngspice runs on the tt mismatch header, 2026-12-23 16:14 UTC). The copier bench at tt gave the same figures to six digits on the merged netlist (settle_p -0.2330301 against -0.2330306 LSB). The zero bench at tt kept its code of -0.5 LSB and took 80 s with the merged netlist, against 95 s with the dummies dropped alone and 109 s for the deck of 401e758, each with one other simulation beside it (2026-12-23, 15:52 to 15:56 UTC). The mismatch samples draw afresh, so their codes moved: at slow_cold the ten samples read -5.5 to +1.5 LSB, with samples 2, 6 and 7 outside ±3 (``signoff sim -j 6 --samples 10 --out build/zmm_sc signoff/camber_copier.toml zero --corner slow_cold``, 16:04 UTC).

The planted model fault reruns the model bench at the corners of the row that it must fail. It now fails an own row, inl_high_tt (inl_high at tt alone), so the fault runs the model bench once instead of three times. The converter decks end 50 ns after the last code is read.

A fresh clone's CI run of 04e0a8a, with all three changes, took 31.3 minutes wall and 165 CPU-minutes (9,840 s user and 64 s sys) on this machine's eight cores (2026-12-23 from 17:39 UTC), against 58.4 minutes and 271 CPU-minutes for 401e758 (from 11:49 UTC). Its spec check took 1,358 s against 2,004 s, and the planted faults 465 s against 1,441 s. A zero run at tt took 133 s, the convert bench 10.5 minutes and the model bench 9.3 minutes, with eight simulations at once. This is still above the 133 CPU-minutes of bffec03, because the phase delay's extracted kit cells are now about two thirds of each converter deck's transistors.

Planted faults on the merged extraction
---------------------------------------

signoff holds an extraction that the project gives to the schematic, and the booster compensation fault first patched only the copier netlist. In the fault's copy the merged extraction of the clean layout then no longer matched the patched netlist (six MIM capacitors in the layout against five in the schematic), every loop run gave no value, and the fault counted as not caught (CI run of a fresh clone of 57a5505, 2026-12-23 from 17:00 UTC). The patch now moves the capacitor's bottom plate in the drawing as well, and the fault's build remakes the extraction (``make extracted``), as the model fault's already did. On that copy the loop bench reads a phase margin of 28.4 deg for the NMOS booster at tt (``signoff sim -j 1`` of the loop bench, 17:35 UTC). The same CI run, with the merged extraction, took 27.2 minutes wall and 146 CPU-minutes (8,724 s user and 56 s sys) on this machine's eight cores, with the spec check at 1,216 s against 2,004 s in the run of 401e758, and it stopped after the models configuration because of this fault.

Simulator tolerance
-------------------

A held current is set by the voltage stored on a memory gate, where 1 LSB (39 nA) is well under a millivolt, while ngspice's default reltol of 1e-3 allows about 0.7 mV of error on a node near 0.7 V. The model bench's copier deck was run by hand at fast_hot with other tolerances and step ceilings (plain ngspice with signoff's settings, on the deck of ``signoff sim -j 1 --out build/m_fh signoff/camber_copier.toml model --corner fast_hot``, 2026-12-23 from 02:29 to 02:50 UTC). Each figure is held minus sampled in LSB at -20, +20 and 0 uA, read 86.5 ns after the transfer makes.

.. list-table::
   :header-rows: 1

   * - reltol
     - step ceiling
     - -20 uA
     - +20 uA
     - 0 uA
   * - 1e-3
     - 1 ns
     - +1.075
     - +0.355
     - +0.714
   * - 1e-3
     - 0.2 ns (the deck as it was)
     - +0.758
     - +0.017
     - +0.364
   * - 1e-3
     - 0.1 ns
     - +0.495
     - -0.560
     - -0.088
   * - 3e-4
     - 1 ns
     - +0.330
     - -0.635
     - -0.191
   * - 1e-4
     - 1 ns
     - +0.573
     - -0.478
     - +0.002
   * - 1e-4
     - 0.2 ns
     - +0.573
     - -0.473
     - +0.003
   * - 1e-4
     - 0.1 ns
     - +0.591
     - -0.502
     - +0.001
   * - 1e-5
     - 1 ns
     - +0.561
     - -0.525
     - -0.026

From reltol 1e-4 down the figures agree within 0.05 LSB, at any step ceiling from 0.1 to 1 ns. At the default they wander by 0.6 LSB with the step ceiling, so the earlier transfer errors carried an offset of about +0.35 LSB and an odd part of 0.37 LSB, where the converged odd part is 0.52 LSB. A smaller trtol (1) or vntol (1e-7) at the default reltol did not converge them. The copier, copier_wide, rail, comparator and model copier decks now run at reltol 1e-4 with a 1 ns step ceiling, which costs about the same as the default with 0.2 ns. On the copier bench at fast_hot that moved the full-scale transfer errors from -0.226 and -0.390 to +0.234 and -0.289 LSB, while the rows, which compare currents within one run, moved by less than 0.02 LSB (settle_p -0.057 to -0.074, settle_m 0.136 to 0.127, rail_supply_m -0.243 to -0.242). Every row of these benches still holds at tt, slow_cold and fast_hot (signoff sim runs of 2026-12-23 from 03:12 to 03:20 UTC). The reference decks already ran at 1e-5.

The converter decks run at the default reltol. The zero deck at tt (the deck of a signoff sim run at 02:43 UTC, before the phase delay was extracted) converts to 512 at the default, and to 510 at reltol 3e-4, 1e-4 and 1e-5, with chgtol from 1e-14 to 2e-13 C, so the converged zero code at tt is -1.5 LSB, not +0.5. The tighter runs took 1.6 to 6.6 times as long (3.5 to 14.7 minutes against 2.2, with four to seven other simulations on the machine). The convert deck at tt (same revision, 03:03 UTC) gave the same six codes at reltol 1e-4 as at the default (48, 355, 715, 971, 506 and 513, mid_step 1.98 against 1.97 LSB) and took 37.7 minutes against about 10. At reltol 1e-4 the 45 converter runs of CI would take two to three times their present CPU time, which CI's budget does not hold, so the converter codes in CI carry this numerical error and the item is listed.

Input in power-down
-------------------

In power-down every mirror is off and VCOP is grounded, so nothing held IIN. With 20 uA drawn from the pin, IIN went 436 mV below VSSA at fast_hot, where substrate junctions conduct, and with 20 uA driven into it the pin drifted upward. The input's dump switch is closed in power-down, so an NMOS switch on PD from the dump node to VSSA now takes the current either way, and IIN stays within 15 mV of VSSA. The wake bench holds -20 uA and then +20 uA in power-down and reports the worse supply current.

Sign-off time-outs in CI
------------------------

The convert, zero and wake benches had time-outs of 20, 10 and 20 minutes. A CI run on a two-core machine failed its spec check after 49 minutes, and CI printed only the end of its log, so the failed row was not seen. A run here restricted to two cores passed, with 18 minutes of spec check. A container can report more cores than its CPU quota grants, and signoff then starts more simulations than there are cores, each slower in proportion. The benches now keep signoff's own 30-minute time-out, doubled by patience = 2, and the Makefile passes signoff the number of cores that the CPU quota grants. Two fresh clones held to two cores both passed: one with two jobs (12 minutes of spec check), and one with eight jobs on the two cores (14 minutes).

Reference wake-up
-----------------

In power-down IREFN was grounded and cut off from IREF. On release the bench current first had to charge about 57 pF of NMOS mirror gate up from the 0.35 V that charge sharing left, while VCN drooped because the PB leg that biases it was still off. The input cascode then starved and IREFN overshot its working voltage by about 80 mV. At slow_cold the currents at their first use, 3.4 us after release, were +0.22 % (sink) and +0.37 % (source), and they reached 0.1 % only after 3.6 and 3.9 us (reference bench). IREFN now stays on IREF in power-down, so the bench current holds every NMOS mirror gate at its working voltage, and two switches open the PMOS diode leg and the PB bias leg instead. The sink now settles in 1.0 to 1.7 us and the source in 1.3 to 1.8 us, and the macro's power-down current is unchanged (wake bench). This also brought the bias block up in time: with the 3 pF bias line filters and the old reference, VCOP rose only 2.1 us after release, just before READY, and the first conversion read -41 LSB at -18 uA.

Bias start-up
-------------

With 3 pF on each bias line and 1.5 uA in each bias leg, BP and BN took about 1.2 us each to leave their rails after release, and at slow_cold VCOP rose only when READY released the well, 2.2 us after release. The well then rose 0.7 V above VDDA and relaxed through the first conversion, which read -18.5 LSB at -18 uA (convert bench on the extracted core). The bias legs now carry 6 uA with four-times-wider diodes, so the mirrored currents are unchanged, and VCOP is up 1.3 us after release at slow_cold, 0.8 us before READY. The wider BP leg mirror (45 um by 20 um) loaded IREFN at release: its gate was grounded in power-down and drew about 6 pC from IREFN when the leg switched on, and the reference was 0.11 to 0.13 % from settled at its first use at slow_cold (reference bench; 0.000 % with the old 11.25 um mirror). The mirror's gate now stays on IREFN in power-down, where the reference holds IREFN at its working voltage, and a drain switch on PD stops the leg instead. The wake-up errors at first use are now 0.0001 to 0.0025 % at every corner (reference bench, signoff sim of 2026-12-22 05:05 UTC).

Reference node range and figure accuracy
----------------------------------------

The reference rows were to start at VtN - 50 mV, but a copier sampling -20 uA sits at 0.346 V at fast_hot, 53 mV lower, so the reference bench measures both ends of the range itself and starts at the lower. Judged against the DC operating point, the wake-up error moved by up to 0.05 % with ngspice's tolerances, because the transient's final current differed from the operating point by 0.02 to 0.04 %. Each current is now judged against its own value 6 us after release, with reltol = 1e-5.

Transfer switch charge at the comparator
----------------------------------------

When T1C made, camber_switch drew charge from the comparator input, and only the signal front end rang, for tens of nanoseconds. At zero input the latch saw 5.2 mV 44 ns after the make at tt, and with a node sized like copier 1 two quarter-LSB decisions went wrong at tt and one at slow_cold. A dummy camber_switch with both ends on the reference input now closes with T1C, which leaves 0.3 mV and every quarter-LSB decision right.

Comparator trip point and reference load
----------------------------------------

The front end's trip point sat 3 to 7 mV above the copier's quiescent node, so copier 1's node shared charge with the input at the make, an offset of up to 0.16 LSB at fast_hot. The front NMOS is now 30 um wide, and the trip point is within 2.1 mV of DUMP at every corner. The reference input carried 0.26 pF, sized to the 0.25 pF that the comparator bench put on the copier node, while copier 1's node in hold is about 50 fF plus 20 fF of wire. The capacitor is now 7 um by 7 um. A first margin row used the latch's differential input at the strobe, but a correctly signed 4.3 mV was decided wrong at fast_hot, because the latch integrates through its own kickback. The margin row is four decisions at a quarter LSB instead.

Phase bench run time
--------------------

With 0.2 ns steps the phase bench took 3 minutes at tt for 3.7 us and saw only five edges. Each switching edge costs about 200 time points on the kit's cell netlists, and each quiet clock period about 28. The bench now allows 20 ns steps and holds the phase delay's inputs at their step-1 values from bit cycle 2 to bit cycle 9, so all ten kinds of edge run in one transient. A hold step that fell on a clock edge stopped ngspice with "time reversal in Icarus Shim VPI", so the hold changes between edges.

Layout
------

The second drawing loaded the camber_copier.mag that the first had saved and drew on top of it, so DRC reported licon and implant overlaps and LVS found every port shorted to the substrate. The script now deletes the cell before drawing, and make layout empties build/layout. The generator puts a bottom poly contact on every finger, and at gate lengths of 0.15 to 0.35 um its first-metal pad is under 0.083 um2 (met1.6), so each unused pad is widened. The MIM top plate's via3 landing sat inside capm.2b_a and channel tracks inside capm.11, so every capacitor now keeps 1.4 um free of other metal 3. A single-finger 1 um by 0.5 um NMOS in the reference's bias row drew contacts over its neighbour (difftap.3, licon.5); the switch is 1 um by 1 um.

The first drawing ran every net on a long metal-3 track to a metal-4 trunk beside the rows. Extraction gave 5 fF from X and 5 fF from the NMOS booster output onto GN, and the zero bench read +20.5 LSB at tt against -0.5 LSB on the schematic. GN and GP now run between VSSA and VCOP guard tracks and trunks, trunks run over the rows at their own risers, and each booster sits beside its side of the copier. X to GN fell to 1.2 fF and the booster nodes from 35 to 45 fF to about 10 fF.

With that drawing the extracted copier still moved the zero code from -0.5 to -5.5 LSB at every corner. A bench with an extracted copier holding into a schematic one gave transfer errors of +0.99 and -3.26 LSB at ±20 uA (schematic -0.52 and +0.25 at tt). Deleting the extracted X-to-gate capacitors (1.17 and 1.34 fF) or the switch-driver-to-gate capacitors (0.09 to 0.45 fF each) from that netlist each removed about half of the difference: X swings about 0.27 V between sample and hold and the drivers the full supply, onto about 1 pF per gate with up to 290 uS of gm, so 0.1 fF from a driver is about 0.7 LSB. The gate trunks now run left of the rows between shield trunks, no other trunk stands within one pitch of a gate riser, shield tracks reach past the gate track's last riser, driver trunks keep three pitches from the X trunk, and each sample switch's X riser steps sideways into the gap beside the switch, with the two switches of each side either side of the cascode. X to the gates fell to 0.46 and 0.53 fF and the drivers to 0.04 to 0.15 fF, and the transfer errors to -0.10 and -0.64 LSB at tt. About 0.3 fF per gate is inside the switch's own stripes. Taking the switches' X risers up to the next channel cut X to the gates further but coupled 1.2 to 3.1 fF from X to the drivers, and the errors went to -8.3 and -6.7 LSB, so it was not kept.

LVS refuses the estimated wire capacitors, so they left the drawn cells, and the switch's 2 fF moved to the core-level switch nodes in camber_core. Once camber_copier has a layout, signoff replaces its whole file by the extraction, so the opened copier (camber_copier_open) is listed as a cell of its own with its schematic, and the rail bench reads its sampling copier from that schematic, because extraction renumbers the devices that the bench probes.

The extra memory capacitors XCNW and XCPW are placed beside XCN and XCP, each with its two switches to its right, and their driver (XW1P to XW2N) is placed at the left of the driver row. W is labelled on its own trunk, as S is. Two capacitors side by side share one clearance, with their plates 3 um apart, because the generator's bottom plate reaches 1.66 um past the right of the top plate and capm.11 keeps other metal 3 1.34 um from a capacitor. In the first drawing the WON trunk ran over the PMOS row at its own riser and crossed the GP track on metal 4 (0.16 fF from WON to GP). The trunks of the switch-driver nets now keep clear of the shielded tracks, so WON and WOFF run right of the rows beside SON, SOFF and SDN. The copier grew from 79.48 um by 135.8 um to 114.24 um by 149.8 um with the memory capacitors at 19 um and the extra ones at 23 um, and DRC and LVS pass. The extracted coupling onto the memory gates and the extra capacitor nodes is given below (layout signoff run of 2026-12-22, 22:22 UTC).

.. list-table::
   :header-rows: 1

   * - from (fF)
     - GN
     - GP
     - CNW
     - CPW
   * - X
     - 0.46
     - 0.53
     - 0.00
     - 0.00
   * - W
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - WON
     - 0.06
     - 0.10
     - 0.06
     - 0.06
   * - WOFF
     - 0.04
     - 0.05
     - 0.04
     - 0.04
   * - CNW
     - 1.23
     - 0.00
     -
     - 0.00
   * - CPW
     - 0.00
     - 1.37
     - 0.00
     -
   * - SON
     - 0.12
     - 0.13
     - 0.00
     - 0.00
   * - SOFF
     - 0.04
     - 0.05
     - 0.00
     - 0.00
   * - SDN
     - 0.11
     - 0.11
     - 0.00
     - 0.00

X and the sample drivers are within 0.03 fF of the drawing before. WON and WOFF couple no more onto the gates than SON does, and they move only while the copier samples. CNW and CPW couple 1.2 and 1.4 fF onto their gates. While its switches are open a capacitor node holds still, so this coupling only adds to the gate capacitance. The transfer errors have not been simulated on this drawing.

Long mismatch run
-----------------

``make mismatch JOBS=8 SAMPLES=100`` ran the zero bench at tt with fixed seeds 1 to 100 on 2026-12-22 (06:19 to 07:08 UTC, 48 minutes wall and 363 CPU-minutes on this machine's eight cores, nothing else running after 06:20), on the circuit of the signoff run of 05:40 UTC. The zero code against mid-scale had a mean of -0.94 LSB and a standard deviation of 1.84 LSB, from -4.5 (seeds 21 and 88) to +2.5 LSB. The codes fall in two groups, -4.5 to -0.5 LSB (63 samples) and +0.5 to +2.5 LSB (37), as the first decision sends every later residue through full-scale copies of one sign (see Zero-code offset at fast_hot). Eight samples are outside ±3 LSB, all low: seeds 15, 25, 31, 37, 47 and 84 at -3.5 LSB, and 21 and 88 at -4.5 LSB.

The same target ran again on the circuit with the extracted phase delay and the series sample switch (``make mismatch JOBS=6 SAMPLES=100`` at 14079b6, 2026-12-23 from 04:09 to 05:27 UTC, 78 minutes wall and 290 CPU-minutes, from 04:20 UTC at low priority beside a CI run). The zero code at tt had a mean of -0.73 LSB and a standard deviation of 1.01 LSB, from -2.5 LSB (seed 11) to +0.5 LSB (seed 1), and no sample was outside ±3 LSB. The spread is about half of the earlier run's, as the step between the two branches either side of zero at tt fell from 1.97 to 0.80 LSB (mid_scale_step). The target runs at tt only, while CI's ten samples a corner miss at slow_cold (see Transfer errors at zero input).

Model coefficient loading
-------------------------

The first model runs read the fitted coefficients with $fscanf into a string, which Icarus 13 leaves empty with only a VVP error on each line, so every coefficient stayed zero and the model converted ideally (ENOB 9.99 bits at tt). Names are now read into a vector and compared with literals, the model prints how many coefficients it loaded, and the model bench stops unless that count is the full set and Icarus printed no error.

Model copier transfers
----------------------

The first fit read copier B's terminal current 91 ns after the transfer made. That current still charges the node and both memory gates, so the transfer errors came out at -20 to +12 LSB over the range, with a gain error of -3.2 %. The bench now reads B's memory devices (B is the schematic copier with its probes, A and the second holder H are drawn), as the copier bench does, and the errors are 0.1 to 1.5 LSB. The fit is least squares of o + g x + a x^2 over nine held currents from -20 to +20 uA. At tt its residual is 0.50 LSB (signoff run of 15:41 UTC), because the points at 91 ns scatter by about ±0.4 LSB with the settling that the copier settle rows bound, and at slow_cold and fast_hot it is 0.05 LSB.

Model agreement at fast_hot
---------------------------

At tt and slow_cold the model's four codes lie within 0 and +1 LSB of the transistor codes. At fast_hot the model reads 50, 357, 715 and 971 against 47, 355, 715 and 972 on transistors, so the code at -18 uA is 3 LSB high and misses the ±2 LSB row. The transistors there are about 1 LSB low on the negative side (errors -1.12, -1.07, -0.42 and -0.09 LSB) with no tilt, while the model's copier gain error (-0.072 % per transfer) and source error (+0.107 %) tilt its codes by about 3 LSB across the range. Each term alone moves the code at -18 uA by 1 LSB. Three attempts, each rerunning the fit at fast_hot and converting the same four pin currents (``make bench BENCH=model CORNER=fast_hot`` and the model in Icarus on its fitted coefficients, 2026-12-22 from 13:48 to 14:20 UTC):

1. Copies read 91 ns after the transfer makes, as a sampler's in the converter: 50, 357, 715, 971 (+3, +2, 0, -1).
2. The odd part of the transfer error taken as output conductance, so that a held copy moves with the current that the node's sampler takes at the read (in step 3 that is copier 3's sum, not the negated copy of the bench): 50, 356, 715, 971 (+3, +1, 0, -1).
3. The source and sink errors fitted as functions of the current that copier 3 samples, through the node voltage that it sets, from a sweep of the reference over the copier's node range: 50, 357, 715, 971 (+3, +2, 0, -1). Over that range the source error stays within 0.01 % of +0.10 % at fast_hot.

Reading the copies once settled, 294 ns after the make (gain error -0.097 %), gave the same four codes as the first attempt.

The model keeps the fit of the first attempt and the node-dependent reference of the third. The cause of the difference was not found. The attempts show that it is not the copier's settling, its output conductance or the reference's node dependence. A single transfer equation fitted from one copier pair may miss how copies combine in the converter's own sequence, which was not simulated apart.

With the copier decks at reltol 1e-4 (see Simulator tolerance) and the series sample switch (see Transfer errors at zero input), the model reads 48, 357, 716 and 973 at fast_hot against 47, 355, 715 and 972 on transistors, within the ±2 LSB rows (CI run of 2026-12-23 from 04:20 UTC). The fitted copier gain error there is +0.073 % per transfer, against -0.065 % at the default tolerance before the series switch.

The model bench now prints every transfer of its four-code run on transistors, as the zero bench does, and the model writes its own transfers for the same pin currents (``+transfers=FILE``). The bench prints both beside each other, transfer by transfer and cycle by cycle, and the mean difference of each kind of transfer, model minus transistors. Rows from the first step 3 where the model's reference differs from the transistors' bit are marked apart and left out. At fast_hot (``signoff sim -j 1 --out build/h3_model signoff/camber_copier.toml model --corner fast_hot``, 2026-12-23 08:57 to 09:07 UTC, on the switch order before T23 moved) the codes were 48, 357, 716 and 973 against 47, 355, 715 and 972, and the means were:

.. list-table::
   :header-rows: 1

   * - transfer
     - all
     - sampled below 0
     - sampled at 0 or above
   * - acquisition
     - -0.10 (4)
     - -0.35 (2)
     - +0.16 (2)
   * - steps 1 and 2
     - -0.83 (62)
     - -0.55 (28)
     - -1.07 (34)
   * - step 3
     - -0.43 (28)
     - -0.68 (16)
     - -0.10 (12)
   * - cycle error
     - +0.97 (28)
     - +0.79 (16)
     - +1.22 (12)

The model departs most in steps 1 and 2, whose copies it makes about 0.8 LSB too small, with a larger shortfall when the copied current is positive. Read from the printed rows, step 2 on transistors sits about 0.4 LSB above step 1 in every cycle, while the model has one law for both, and its step 3 is about 0.4 LSB low. These are the in-situ errors that the copier pair bench does not reproduce (see The split at slow_cold), so the model keeps its pair-bench fit and the four rows stay within ±2 LSB.

Model noise estimate
--------------------

The model first applied one noise law to every transfer, fitted from .noise of a holding copier feeding a sampler at nine held currents. That law was wrong in four ways. In step 3 the second holder's transfer switch was open and the reference was off the node, which left step 3 about 14 % short of its variance. Acquisition was given a holder that does not exist (about 9 % too much). The law was fitted against the holder's current, but the model applies it at the sampled current, its negative, so the odd term was mirrored. And the decisions had no noise, although the comparator's noise weighs fully in the first one.

The model bench now takes .noise (100 kHz to 10 GHz) of each kind of transfer at nine sampled currents from -20 to +20 uA, in every capacitance state that the converter uses, on the gm_n v(GN) + gm_p v(GP, VCOP) probe of the sampler:

.. list-table::
   :header-rows: 1

   * - transfer
     - sampler
     - what drives the node
     - extra capacitance
   * - acquisition
     - copier 3
     - the input source (10 MOhm, 0.5 pF) through the input switch
     - on
   * - steps 1 and 2
     - copier 1
     - copier 3 holding the negated current, through its transfer switch
     - on (cycles 0 and 1), off
   * - step 3
     - copier 3
     - copiers 1 and 2 holding equal currents through their transfer switches, and the reference
     - on (cycles 0 and 1), off

Each law is v0 + v1 x + v2 x^2 in the current x that the sampler samples, with the sign that the model's transfer takes, and the model picks it by the kind of transfer and by the sampler's capacitance select at the end of its sample. The deck also prints the current that the sampler's memory devices take, and the bench stops if it is more than 3 uA from x, which catches a holder of the wrong sign. In step 3 the sink goes with negative held currents and the source with positive ones. Every sampled current is reached once each way (held -(x + IREF)/2 with the sink, (IREF - x)/2 with the source), and both are equally likely for a uniform residue, so the step-3 law is the least-squares fit through both sets of nine. All three copiers take the same capacitance state in the deck. In the converter the holder's state differs from the sampler's only in steps 1 and 2 of cycle 2, where copier 3 still holds what it sampled with the capacitance on.

A holding copier's gates are kept through 100 MOhm in hold, not the 1 GOhm of the other benches (see Held gates in an operating point). At fast_hot the sample switches' leakage across 1 GOhm moved each held current by about 0.8 uA, while 100 MOhm leaves under 0.3 uA and still puts the keeper's corner with the memory capacitance below 2 kHz.

The comparator's input-referred noise is .noise of the difference between its two front-end outputs from 100 Hz to 10 GHz, with the strobe low, the input node loaded like copier 1 in hold (70 fF) and driven by a silent source, divided by the transresistance at 1 kHz (420 kOhm at fast_hot). It starts at 100 Hz because no sample and hold cancels the front ends' low-frequency noise and a record lasts milliseconds. The model adds it to the held current at each decision. The channel noise of copier 1 itself while it holds into the comparator is not included.

The worst noise of each kind, in LSB rms, is given below (model bench on the schematic copiers, 2026-12-22, fast_hot from 21:40 UTC and tt from 21:43 UTC). Every kind is quietest near zero and loudest at +20 uA sampled, and the extra capacitance lowers each step by about 0.1 to 0.2 LSB.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - fast_hot
   * - noise_acquire_lsb
     - 0.74
     - 0.78
   * - noise_step_lsb (capacitance off)
     - 1.00
     - 1.07
   * - noise_step3_lsb (capacitance off, sink)
     - 1.31
     - 1.40
   * - noise_comparator_lsb
     - 0.08
     - 0.10

Model ENOB
----------

With the sampled noise that .noise gives for one transfer (0.46 to 0.54 LSB at zero held current and 0.76 to 1.07 LSB at full scale, at nine held currents), the model's ENOB was 8.06, 8.26 and 7.95 bits at tt, slow_cold and fast_hot, against 8.5 (signoff run of 2026-12-22, 15:41 UTC). Without noise it was 9.96 bits at tt, so the noise sets it. Scaling the noise variance of the fast_hot fit (model bench run of 14:12 UTC), three seeds each, gave 8.17 bits at 0.7 times the variance, 8.37 at 0.5, 8.51 at 0.4 and 8.66 at 0.3, so the row needed every transfer's noise 0.63 times its rms then (0.68 LSB at full scale). By the analysis under Sampled noise that is about 2.5 times the memory capacitance at the same gm, and the third attempt there, 1.44 times the capacitance, already left the sampler 1.1 to 2.7 LSB unsettled.

The sequencer then gave acquisition 5 clocks and bit cycles 0 and 1 two clocks a step with extra memory capacitance (see Clock allocation and switched memory capacitance), and the model took a noise law for each kind of transfer and the comparator's noise (see Model noise estimate). On the schematic copiers with the first capacitor sizes (``signoff sim signoff/camber_copier.toml model --corner CORNER --schematic``, 2026-12-22, fast_hot from 21:40 UTC and tt from 21:43 UTC), the ENOB was 8.20 bits at tt and 8.17 bits at fast_hot. The old single law on the retimed sequencer gave 7.97 bits in the same kind of run (from 21:31 UTC). The sine record was also run with the noise switched on in part of the conversion only, on the coefficients of those runs (ENOB in bits, means of seeds 1 to 3):

.. list-table::
   :header-rows: 1

   * - noise in
     - tt
     - fast_hot
   * - every transfer and decision
     - 8.22
     - 8.19
   * - acquisition only
     - 8.79
     - 8.81
   * - cycle 0 only (steps, step 3 and the decision)
     - 8.63
     - 8.63
   * - cycles 1 to 9 only
     - 9.11
     - 9.16
   * - none
     - 9.53
     - 9.77

Acquisition and cycle 0 carry 70 to 75 % of the error power. The kept circuit, with the transfer law fitted at each window (see Clock allocation and switched memory capacitance), is given there.

Clock allocation and switched memory capacitance
------------------------------------------------

The input-referred noise variance is the acquisition transfer's plus, for each bit cycle k from 0, its three transfers' divided by 4^(k+1). With one capacitance and one clock for every transfer, and 11 clocks in acquisition, acquisition and cycle 0 carried most of it (see Model ENOB). The sequencer now spends the 40 clocks where they count: acquisition takes 5 clocks, the three steps of bit cycles 0 and 1 take two clocks each, and cycles 2 to 9 one clock a step (5 + 12 + 21 + 2). Each copier has a second memory capacitor on each gate behind a transmission gate (XCNW and XCPW with XWNN to XWPP). Its select W is on in acquisition and in bit cycles 0 and 1, and off from cycle 2. The sequencer moves each select only on a falling edge in a clock where that copier samples, so the switch's charge is sampled over, and the logic bench checks this and the state each copier opens with. A detached capacitor floats at the gate voltage it last held, so its switch sees at most the gate's swing in hold and stays off by more than 0.3 V of gate drive. The droop figures of the copier bench are taken with the switch off: at fast_hot a held -20 uA drifts by 0.220 LSB over 203 ns against 0.216 LSB on the copier before the change (copier bench, 22:30 and 22:55 UTC), so the switch adds under 0.01 LSB to the droop that the model carries. With the new devices the power-down current at fast_hot rose from 0.44 to 0.65 uA (wake bench in the CI runs of bffec03 and of this revision); it was not broken down by device. The wake bench leaves the comparator's latch in whichever decision its operating point gives, and the two decisions differ by 0.1 uA (datasheet, Wake-up), so part of that rise may be the latch's state.

The windows are sized for 3 td of 13.5 ns, the Liberty delay of the phase delay at the slow corner: 86.5 ns for a one-clock step, 186.5 ns for a two-clock step and about 490 ns for acquisition. At 86.5 ns the 20 um memory capacitors left copier_settle_m at 0.53 LSB at slow_cold (copier bench on the schematic copiers, 2026-12-22, 21:29 UTC). At 17 um it was 0.34 LSB, but rail_load_m and rail_supply_m then missed at fast_hot (-0.502 and -0.263 LSB), because a smaller capacitor lets the gate follow the rail less well. At 19 um the copier settles to 0.45 LSB at slow_cold and the rail rows read -0.46 and -0.24 LSB at fast_hot (signoff sim of the short benches at every corner, 22:30 UTC). The extra capacitor was sized at 186.5 ns and slow_cold: 20 um left 0.10 LSB, 23 um -0.17 LSB, and 26 um -0.88 LSB, so it is 23 um. Acquisition after a full-scale step at the input (copier_wide bench, +20 uA after -20 uA and the reverse, through the bench source) is within 0.004 LSB at 491 ns at every corner.

The model's transfer law is fitted at each window: the copier deck runs its nine transfers once with the extra capacitance off, read 86.5 ns after the transfer makes, and once with it on, read 186.5 ns after. With the extra capacitance the errors are smaller (at tt 0.16 against 0.34 LSB at zero, and 0.44 against 0.80 LSB at -20 uA). The model takes the wide law for acquisition and every step of bit cycles 0 and 1.

On the extracted copiers the model bench gives (``signoff sim``, 2026-12-22, from 23:11 UTC, on the sequencer of Reference select in a two-clock step 3):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - enob_bits
     - 8.14
     - 8.24
     - 8.12
   * - noise_acquire_lsb
     - 0.76
     - 0.62
     - 0.79
   * - noise_step_lsb
     - 1.04
     - 0.80
     - 1.10
   * - noise_step3_lsb
     - 1.34
     - 1.04
     - 1.42
   * - noise_comparator_lsb
     - 0.08
     - 0.07
     - 0.10
   * - agreement of the four codes (LSB)
     - +2, +1, 0, 0
     - 0, +1, 0, -1
     - +2, +1, -1, -1

In the copier deck of the model the input copier A keeps its extra capacitance off, because it samples the input for only 200 ns. With it on, A was still settling from the last full-scale step at slow_cold, the wide law read -1.55 LSB at +20 uA against +0.44 LSB with it off, and the ENOB there was 8.09 bits against 8.24.

The enob row stays missed. Three attempts were made at the retimed design (figures at fast_hot unless named):

1. Memory capacitors of 17 um with extra ones of 23 um: ENOB 8.00 bits (model bench on the extracted copiers, 21:55 UTC), and the rail rows missed at fast_hot as above. Not kept.
2. The rail decoupling raised from 25 um to 60 um by 60 um (about 7 pF), to cut the regulator's noise, which reaches a sampling copier's node through its PMOS memory capacitor (see Sampled noise by device). The regulator's share of the held noise at -20 uA fell from 18.8 to 9.8 nA and the total from 46.0 to 42.9 nA (make noise, 22:11 UTC), but the rail loop's phase margin at fast_hot fell from 100 to 79 degrees, copier_settle_p went from -0.02 to 0.82 LSB, and the model's ENOB from 8.00 to 7.75 bits, because the copies settled worse (with the 17 um memory capacitors of the first attempt; loop, copier and model benches from 22:12 to 22:25 UTC). Not kept.
3. The kept circuit, 19 um and 23 um: 8.14, 8.24 and 8.12 bits at tt, slow_cold and fast_hot.

The floor follows from the model with its noise laws scaled, on the coefficients of the kept circuit (sine record, means of seeds 1 to 3): at fast_hot 8.15 bits as fitted, 8.54 with every law's variance halved, 8.78 at 0.3 times and 9.50 with no noise; at slow_cold 8.26, 8.59, 8.79 and 9.21. The row needs the held noise variance of every transfer near half its present value. A transfer's held noise is the sampler's gm sqrt(gamma kT/(Cn + Cp + Cx)), with the kit's gamma of about 2 for the memory NMOS, the holder's channel noise over the sampler's bandwidth, and the regulator's noise carried by C dVCOP/dt while the copier samples. Halving it by capacitance alone needs twice the capacitance in every transfer that counts, and the capacitance cannot grow further at this clock: the two-clock window holds 23 um but not 26 um, the one-clock window holds 19 um but not 20 um, and the 40 clocks leave no third clock for the first cycles. The row stays listed with its best figure.

Reference select in a two-clock step 3
--------------------------------------

With the first retimed sequencer, the zero bench's fixed-seed samples included codes of 1021 and 2 (sample 4 at tt and sample 7 at fast_hot, signoff sim of 2026-12-22 from 22:34 UTC). The sequencer set rsnk and rsrc from BIT at every rising edge in step 3, which was harmless while step 3 took one clock. In a two-clock step 3 the middle edge read BIT again, and by then the comparator's latch, its input left floating when T1C broke, could have turned over (in sample 4 at tt it fell within 25 ns of T1C breaking, with the strobe still high). The reference was then switched from sink to source in the middle of the step, and every later residue kept its sign. The sequencer now takes BIT once, on entering step 3, and holds the reference through the step. The logic bench turns the model's comparator output over at each falling edge of STROBE, so a sequencer that reads BIT outside its edge fails its reference and code checks (9,797 failures on the old sequencer, none on the new).

Model ramp span
---------------

The model's ramp first ran from -1.02 to +1.02 times full scale. With the planted model fault (the NMOS memory capacitor on the rail) the model's codes at fast_hot spanned only 7 to 1018, so the histogram could not be taken and the bench stopped, which signoff counts as no catch (signoff run of 2026-12-22, 14:30 UTC). The ramp now runs from -1.25 to +1.25 times full scale over 40,960 conversions, about 32 a code, and the fault reads INL of 4.7 to 9.4 LSB at every corner.

Mid-scale step in the model
---------------------------

On transistors, inputs 2.5 LSB either side of zero convert 2.0, 4.0 and 2.0 LSB further apart than ideal at tt, slow_cold and fast_hot. The model converts the same two inputs -0.02, -0.02 and +0.98 LSB from ideal apart, and its DNL over codes 504 to 519 lies between -0.28 and +0.19 LSB at tt, -0.31 and +0.41 LSB at slow_cold, and -0.81 and +0.21 LSB at fast_hot (ramp with noise, signoff run of 2026-12-22, 15:41 UTC). The model's copier equation is a smooth function of the sampled current fitted over the whole range, so the full-scale asymmetry that splits the transistors' codes at zero input (see Zero-code offset at fast_hot) is kept only through the gain term, about 0.1 LSB across full scale at tt. The difference is listed with the mid-scale step row.

Corner crossings
----------------

Each block's shortest bench was run once on the final circuit at five crossings of the ranges, with ``make crossings JOBS=7`` on 2026-12-23 (09:37 to 09:40 UTC, 3.2 minutes wall and 21 CPU-minutes, on the circuit with a memory well for each copier and T23 made at td, with the extracted copier, reference and phase delay cells and the schematics of camber_bias and camber_well). The crossings are ss at 1.62 V and 85 C with high passives (ss_hot_low), ff at 1.62 V and 85 C (ff_hot_low), ff at 1.62 V and -20 C (ff_cold_low), ff at 1.98 V and 85 C with high passives (ff_rc_high), and ss at 1.62 V and -20 C with low passives (ss_rc_low). The table step stops at the loop bench at ff_hot_low, where the comparator front end's loop gain is 0.642 at the lowest frequency and no phase margin exists, so the loop's figures there read no value. The table was made with ``tools/crossing_table.py``, for the loop bench without ff_hot_low.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hot_low
     - ff_hot_low
     - ff_cold_low
     - ff_rc_high
     - ss_rc_low
   * - copier.sat_margin_mv
     - 9.621
     - 18.35
     - 70.08
     - -53.45
     - 52.3
   * - copier.transfer_p_lsb
     - -1.269
     - -3.487
     - -2.942
     - -0.4641
     - -1.538
   * - copier.transfer_m_lsb
     - -1.35
     - -2.504
     - -2.68
     - -0.5509
     - -1.753
   * - copier.settle_p_lsb
     - -0.8867
     - -0.1018
     - -0.05094
     - -0.6953
     - -0.06143
   * - copier.settle_m_lsb
     - 0.5036
     - 0.06582
     - 0.0422
     - 0.2914
     - 0.3681
   * - copier.noise_lsb
     - 0.8745
     - 1.041
     - 1.019
     - 0.9896
     - 0.9314
   * - copier.vcop_v
     - 1.157
     - 0.9966
     - 1.212
     - 1.052
     - 1.371
   * - loop.pm_booster_n_deg
     - 79.16
     - no value
     - 74.93
     - 85.48
     - 71.86
   * - loop.pm_booster_p_deg
     - 73.5
     - no value
     - 69.18
     - 76.15
     - 70.89
   * - loop.pm_rail_deg
     - 111.6
     - no value
     - 109.6
     - 110.5
     - 110.4
   * - loop.pm_comparator_deg
     - 91.47
     - no value
     - 82.3
     - 86.9
     - 76.14
   * - rail.load_p_lsb
     - -0.09702
     - -0.1987
     - -0.1349
     - -0.1964
     - -0.1331
   * - rail.load_m_lsb
     - -0.1966
     - -0.2931
     - -0.2301
     - -0.2993
     - -0.2706
   * - rail.vdda_p_lsb
     - -0.09421
     - -0.1393
     - -0.1764
     - -0.1106
     - -0.151
   * - rail.vdda_m_lsb
     - -0.1057
     - -0.1431
     - -0.1213
     - -0.1444
     - -0.1546
   * - reference.sink_compliance_mv
     - 332.9
     - 328.7
     - 308.2
     - 326.9
     - 312.2
   * - reference.sink_err_pct
     - -0.04518
     - -0.04939
     - -0.03718
     - -0.04732
     - -0.03916
   * - reference.src_err_pct
     - 0.01742
     - 0.04984
     - 0.02073
     - 0.1097
     - -0.04252
   * - reference.wake_sink_pct
     - 0.0004014
     - -0.000301
     - -5.018e-05
     - 0
     - 0
   * - reference.wake_source_pct
     - -0.002458
     - -0.0003009
     - -0.0001505
     - -0.0008021
     - -5.02e-05
   * - reference.x_low_v
     - 0.4286
     - 0.3993
     - 0.5077
     - 0.3993
     - 0.537
   * - reference.node_high_v
     - 0.6524
     - 0.6211
     - 0.6752
     - 0.6206
     - 0.7077
   * - comparator.decide_wrong
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator.quarter_wrong
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator.swing_p_mv
     - 73.3
     - 52.91
     - 45.27
     - 77.17
     - 111.6
   * - comparator.swing_n_mv
     - -73.21
     - -127.3
     - -69.78
     - -90.83
     - -36.99
   * - phase.td_min_ns
     - 2.179
     - 1.531
     - 1.551
     - 1.049
     - 2.371
   * - phase.td_max_ns
     - 2.703
     - 1.801
     - 1.881
     - 1.258
     - 2.959
   * - phase.misordered
     - 0
     - 0
     - 0
     - 0
     - 0


The misses: the copier's saturation margin is -53.4 mV at ff_rc_high, where high poly resistance lifts the booster reference VBN and the NMOS cascode has no room at the start of hold; settle_p is -0.887 LSB and settle_m +0.504 LSB at ss_hot_low, where the saturation margin is 9.6 mV; and at ff_hot_low the loop bench finds no crossover in the comparator front end's loop (loop gain 0.642 at the lowest frequency), although the comparator bench decides right there. Three of these are rows at every corner through the ``at`` key (crossing_settle_p_hot, crossing_settle_m_hot and crossing_loop_comparator_hot_low), and the margin at ff_rc_high, whose high passives no row can select at fast_hot, is an open find. rail_supply_m, -0.279 LSB at ff_cold_low in the run before (05:29 UTC), now reads -0.122 LSB there and at most -0.155 LSB at any crossing, since each copier has its own memory well with 14 pF to VCOP (see Memory well), so its row crossing_rail_supply_m_cold_low is met at every corner. Every other row of these benches holds at every crossing. phase_td_max reads 2.959 ns at ss_rc_low, 41 ps under its limit. The run of 2026-12-22, 05:23 UTC (before the retiming, the switched capacitance, the extracted phase delay and the series switch) had the misses of 05:29 UTC but settle_m, with settle_p at -0.78 LSB and rail_supply_m at -0.26 LSB.

Model check of the converter
----------------------------

signoff runs ngspice with ng_nomodcheck, so a device whose model bin fails BSIM4's parameter check runs on silently. The whole converter was therefore run once for 2 ns without that option, on the zero deck that signoff writes (extracted copier and reference, bias block, switches, comparator and extracted phase delay), with signoff's corner models at tt (27 C), ss (-20 C) and ff (85 C). At ss it stopped first on the former delay cells (see Phase delay on extracted kit cells) and, with those set aside, on the memory-well filter PMOS XWR and XWRR of W 0.42 um and L 20 um (Pclm -0.001). Each filter PMOS is now two halves of L 10 um in series, which take 3.09, 3.38 and 2.77 MOhm with 1.7 V across them at tt, ss and ff against 3.12, 3.40 and 2.78 MOhm for one device of L 20 um. With both changes every device passes at all three corners (2026-12-23, 03:13 UTC). The rail rows, which the well filter sets, did not move (rail_supply_m -0.2432 LSB at fast_hot before and after).

Phase delay on extracted kit cells
----------------------------------

The phase delay is simulated from the kit's cell layouts. When you run ``make cells/camber_phase_delay.spice``, Magic extracts every kit cell of the structural phase delay in build/phase_cells (capacitance only, with junction areas and perimeters), and the writer wraps each extraction as a subcircuit camber_phase_CELL in the kit's port order. Because of these names, a kit netlist of the same cell in the same deck can neither replace the extraction nor be replaced by it. The writer stops if an extraction lacks a port or has another number of devices than the kit's netlist. The netlist holds extraction output, so it is generated at build and not kept in git.

Before this, the phase delay was simulated on the kit's cell netlists, which carry no junction areas and no wiring. With the former taps of four dlygate4sd3_1 and an inverter, the phase bench read td of 1.476 to 1.668 ns at tt on the kit's netlists and 2.276 to 2.529 ns on the extracted cells, while the flow gave 4.208 to 4.505 ns a tap at the slow Liberty corner.

The delay stages of dlygate4sd3_1 also use pfet_01v8_hvt at W 0.42 um and L 0.5 um. In the combined models that signoff simulates, this bin fails BSIM4's parameter check at ss (Dsub -0.14, Pclm -0.19). signoff sets ng_nomodcheck, so the bin ran silently, and on the extracted cells td at slow_cold read 1.929 to 2.405 ns, shorter than at tt. The models in libs.tech/ngspice pass the same bin. ``make phase_models`` runs the generated netlist in ngspice without ng_nomodcheck at tt (27 C, 1.8 V), ss (-20 C, 1.62 V) and ff (85 C, 1.98 V), in both model sets, and fails on any fatal parameter. On the former netlist it stops at ss in the combined models on that bin. On the present netlist every device passes in both sets at every corner (2026-12-23, 02:58 UTC).

The figures of the former taps come from runs of 2026-12-23: the phase bench on the kit's netlists at 02:24 UTC, on the extracted cells at tt at 02:50 UTC and at slow_cold at 02:52 UTC, and ``SIGNOFF_DIR=build/flow_old bash flow/run.sh`` at 02:50 UTC.

Each tap is now a clkdlybuf4s25_1 and a clkdlybuf4s50_1 on either side of a clkinvlp_2, so both edges pass each delay cell once rising and once falling. From ff_n40C_1v95 to ss_n40C_1v60 the delay of every kit cell grows by 2.8 to 3 times, so a window of 1 to 3 ns leaves only a few percent at either end. The long-channel stages of these three cells spread least. A first mix with clkdlybuf4s50_1 ahead and inv_1 in the middle gave td of 1.027 ns at fast_hot (phase bench, 02:36 UTC) and taps of 0.907 to 2.77 ns in the flow (02:39 UTC).

The figures below come from the runs of 2026-12-23 on the present taps. The phase bench was run as ``signoff sim -j 1 --out build/ph signoff/camber_copier.toml phase --corner CORNER`` at tt and fast_hot (02:55 UTC, fast_hot in build/ph_fh) and at slow_cold (02:56 UTC, in build/ph_sc). The flow was run as ``bash flow/run.sh`` (02:42 UTC), which times each tap from its first cell's input to its last cell's output without derate.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - least td (ns)
     - greatest td (ns)
   * - phase bench, extracted cells
     - tt
     - 1.409
     - 1.711
   * - phase bench, extracted cells
     - slow_cold
     - 2.359
     - 2.908
   * - phase bench, extracted cells
     - fast_hot
     - 1.049
     - 1.246
   * - flow, Liberty
     - ss_100C_1v60
     - 2.532
     - 2.693
   * - flow, Liberty
     - ss_n40C_1v60
     - 2.684
     - 2.838
   * - flow, Liberty
     - ff_n40C_1v95
     - 0.938
     - 0.998
   * - flow, Liberty
     - ff_100C_1v95
     - 1.023
     - 1.098

No switch event is out of order at any corner, and every td row holds. The flow is judged at the slow Liberty corners, where the windows are sized. At the fast ones the shortest tap takes 0.938 ns at ff_n40C_1v95, a library 20 C under the coldest operating point, and at least 1.023 ns at ff_100C_1v95, while the phase bench reads 1.049 ns at fast_hot on the extracted cells. The taps of one library differ by about 6 %. t13_tap3 and t13_tap4 are the slowest, because their last cell drives three gates and the next tap, and the first taps on a falling edge are the fastest. With that spread added to the cells' own, none of the mixes of up to three kit delay cells on either side of an inverter that were estimated from the Liberty tables holds both ends of the window at the Liberty corners.

The extracted cells make the simulations that carry the phase delay slower. With one or two simulations at once on this machine, the phase bench took 71 to 102 s a corner against 29 s on the kit's netlists. A zero run at tt (``signoff sim -j 1 --samples 0 --out build/zero signoff/camber_copier.toml zero --corner tt``, 2026-12-23, 03:02 UTC) took 167 s against 144 s for the previous revision run beside it, with the same code.
