.. Written by tools/results_table.py from the CI run of a fresh clone of 04e0a8a, signoff run of 2026-12-23 from 17:39 UTC; do not edit.

.. list-table::
   :header-rows: 1
   :widths: 40 12 11 11 11 10 5

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - From
     - Met
   * - code error at -18 uA input against the bench Iref, typical corner
     - ≥ -6, ≤ 6 LSB
     - -1.04 LSB
     - not judged
     - not judged
     - extracted
     - yes
   * - code error at -6 uA input against the bench Iref, typical corner
     - ≥ -6, ≤ 6 LSB
     - -1.13 LSB
     - not judged
     - not judged
     - extracted
     - yes
   * - code error at +8 uA input against the bench Iref, typical corner
     - ≥ -6, ≤ 6 LSB
     - -0.29 LSB
     - not judged
     - not judged
     - extracted
     - yes
   * - code error at +18 uA input against the bench Iref, typical corner
     - ≥ -6, ≤ 6 LSB
     - -0.01 LSB
     - not judged
     - not judged
     - extracted
     - yes
   * - code error at -18 uA input against the bench Iref, no trim
     - ≥ -6, ≤ 6 LSB
     - -1.04 LSB
     - 0.08 LSB
     - -2.26 LSB
     - extracted
     - yes
   * - code error at -6 uA input against the bench Iref, no trim
     - ≥ -6, ≤ 6 LSB
     - -1.13 LSB
     - -0.94 LSB
     - -1.31 LSB
     - extracted
     - yes
   * - code error at +8 uA input against the bench Iref, no trim
     - ≥ -6, ≤ 6 LSB
     - -0.29 LSB
     - -0.25 LSB
     - -0.58 LSB
     - extracted
     - yes
   * - code error at +18 uA input against the bench Iref, no trim
     - ≥ -6, ≤ 6 LSB
     - -0.01 LSB
     - -0.83 LSB
     - -0.27 LSB
     - extracted
     - yes
   * - zero-input code against mid-scale (511.5), no trim
     - ≥ -3, ≤ 3 LSB
     - -0.50 LSB
     - -1.50 LSB
     - -0.50 LSB
     - extracted
     - yes
   * - zero-input code against mid-scale (511.5), every fixed-seed mismatch sample at every corner
     - ≥ -3, ≤ 3 LSB
     - -1.50 LSB (worst of 10)
     - -5.50 LSB (worst of 10)
     - 0.50 LSB (worst of 10)
     - extracted
     - no
   * - power-down release to the ready flag
     - ≤ 3 us
     - 2.15 us
     - 2.15 us
     - 2.15 us
     - extracted
     - yes
   * - first conversion after ready against the settled code of the same input
     - ≥ -2, ≤ 2 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - extracted
     - yes
   * - mean analog supply current while converting
     - ≤ 250 uA
     - 196 uA
     - not judged
     - not judged
     - extracted
     - yes
   * - mean analog supply current in power-down, from a transient
     - ≤ 1 uA
     - not judged
     - not judged
     - 0.55 uA
     - extracted
     - yes
   * - sampled noise of one copier, rms, estimated from .noise
     - ≤ 0.25 LSB
     - 1.00 LSB
     - 0.81 LSB
     - 1.08 LSB
     - schematic copier
     - no
   * - least Vds - Vdsat of every memory and cascode device at full-scale residue, sample and hold
     - ≥ 0 mV
     - not judged
     - 112 mV
     - not judged
     - schematic copier
     - yes
   * - phase margin of the NMOS booster loop in hold
     - ≥ 55 deg
     - 75.19 deg
     - 75.77 deg
     - 79.09 deg
     - schematic copier
     - yes
   * - phase margin of the PMOS booster loop in hold
     - ≥ 55 deg
     - 70.15 deg
     - 72.44 deg
     - 70.01 deg
     - schematic copier
     - yes
   * - phase margin of the copier rail regulator at its lightest and heaviest load
     - ≥ 55 deg
     - 114 deg
     - 120 deg
     - 99.65 deg
     - schematic copier
     - yes
   * - phase margin of the comparator's shunt-feedback loop
     - ≥ 55 deg
     - 81.71 deg
     - 78.87 deg
     - 83.30 deg
     - schematic copier
     - yes
   * - model ENOB from a 2,048-point coherent sine
     - ≥ 8.5 bits
     - 8.28 bits
     - 8.30 bits
     - 8.16 bits
     - model
     - no
   * - model INL, highest, from a ramp histogram
     - ≤ 3 LSB
     - 0.78 LSB
     - 0.90 LSB
     - 0.77 LSB
     - model
     - yes
   * - model INL, lowest, from a ramp histogram
     - ≥ -3 LSB
     - -0.51 LSB
     - -0.96 LSB
     - -0.79 LSB
     - model
     - yes
   * - model DNL, highest, from a ramp histogram
     - ≤ 0.75 LSB
     - 0.72 LSB
     - 0.46 LSB
     - 0.75 LSB
     - model
     - no (stretch)
   * - model DNL, lowest, from a ramp histogram
     - ≥ -0.75 LSB
     - -0.44 LSB
     - -0.94 LSB
     - -0.44 LSB
     - model
     - no (stretch)
   * - model ENOB from a 2,048-point coherent sine
     - ≥ 9.3 bits
     - 8.28 bits
     - 8.30 bits
     - 8.16 bits
     - model
     - no (stretch)
   * - model code minus transistor code at -18 uA
     - ≥ -2, ≤ 2 LSB
     - 1 LSB
     - 1 LSB
     - 2 LSB
     - model
     - yes
   * - model code minus transistor code at -6 uA
     - ≥ -2, ≤ 2 LSB
     - 1 LSB
     - 1 LSB
     - 2 LSB
     - model
     - yes
   * - model code minus transistor code at +8 uA
     - ≥ -2, ≤ 2 LSB
     - 0 LSB
     - 0 LSB
     - 1 LSB
     - model
     - yes
   * - model code minus transistor code at +18 uA
     - ≥ -2, ≤ 2 LSB
     - 0 LSB
     - -1 LSB
     - 1 LSB
     - model
     - yes
   * - failed checks of the self-checking sequencer bench around the model
     - ≤ 0
     - 0
     - not judged
     - not judged
     - RTL, Icarus
     - yes
   * - outputs unknown after reset
     - ≤ 0
     - 0
     - not judged
     - not judged
     - RTL, Icarus
     - yes
   * - routing and DRC violations of the routed sequencer
     - ≤ 0
     - 0
     - not judged
     - not judged
     - routed netlist
     - yes
   * - worst setup slack of the routed sequencer at the slow corner, 5% derate
     - ≥ 0 ns
     - 2.98 ns
     - not judged
     - not judged
     - routed netlist
     - yes
   * - worst setup slack of the routed sequencer at the fast corner, 5% derate
     - ≥ 0 ns
     - 4.35 ns
     - not judged
     - not judged
     - routed netlist
     - yes
   * - worst hold slack of the routed sequencer at the slow corner, 5% derate
     - ≥ 0 ns
     - 0.69 ns
     - not judged
     - not judged
     - routed netlist
     - yes
   * - worst hold slack of the routed sequencer at the fast corner, 5% derate
     - ≥ 0 ns
     - 0.21 ns
     - not judged
     - not judged
     - routed netlist
     - yes
   * - held +20 uA moved by 20 uA more load on VCOP once the copier holds
     - ≥ -0.5, ≤ 0.5 LSB
     - -0.12 LSB
     - -0.11 LSB
     - -0.24 LSB
     - schematic copier
     - yes
   * - held -20 uA moved by 20 uA more load on VCOP once the copier holds
     - ≥ -0.5, ≤ 0.5 LSB
     - -0.22 LSB
     - -0.23 LSB
     - -0.34 LSB
     - schematic copier
     - yes
   * - held +20 uA moved by a 1 mV step on VDDA once the copier holds
     - ≥ -0.25, ≤ 0.25 LSB
     - -0.13 LSB
     - -0.13 LSB
     - -0.14 LSB
     - schematic copier
     - yes
   * - held -20 uA moved by a 1 mV step on VDDA once the copier holds
     - ≥ -0.25, ≤ 0.25 LSB
     - -0.16 LSB
     - -0.13 LSB
     - -0.17 LSB
     - schematic copier
     - yes
   * - sampling copier against what a copier holding +20 uA feeds it, 86.5 ns after the transfer makes
     - ≥ -0.5, ≤ 0.5 LSB
     - -0.23 LSB
     - -0.47 LSB
     - -0.09 LSB
     - schematic copier
     - yes
   * - sampling copier against what a copier holding -20 uA feeds it, 86.5 ns after the transfer makes
     - ≥ -0.5, ≤ 0.5 LSB
     - 0.11 LSB
     - 0.46 LSB
     - 0.07 LSB
     - schematic copier
     - yes
   * - sampling copier with its extra capacitance against what a copier holding +20 uA feeds it, 186.5 ns after the transfer makes
     - ≥ -0.5, ≤ 0.5 LSB
     - 0.00 LSB
     - -0.09 LSB
     - -0.00 LSB
     - schematic copier
     - yes
   * - sampling copier with its extra capacitance against what a copier holding -20 uA feeds it, 186.5 ns after the transfer makes
     - ≥ -0.5, ≤ 0.5 LSB
     - 0.02 LSB
     - -0.02 LSB
     - 0.02 LSB
     - schematic copier
     - yes
   * - copier with its extra capacitance 491 ns after the input switch makes on +20 uA, against 695 ns, after holding -20 uA
     - ≥ -0.5, ≤ 0.5 LSB
     - -0.00 LSB
     - 0.00 LSB
     - -0.00 LSB
     - schematic copier
     - yes
   * - copier with its extra capacitance 491 ns after the input switch makes on -20 uA, against 695 ns, after holding +20 uA
     - ≥ -0.5, ≤ 0.5 LSB
     - -0.00 LSB
     - -0.00 LSB
     - -0.00 LSB
     - schematic copier
     - yes
   * - least Vds - Vdsat of every memory and cascode device at full-scale residue, sample and hold, every corner
     - ≥ 0 mV
     - 94.37 mV
     - 112 mV
     - 51.78 mV
     - schematic copier
     - yes
   * - step between the codes of inputs 2.5 LSB either side of zero, against the ideal step
     - ≥ -1.5, ≤ 1.5 LSB
     - 0.08 LSB
     - 1.96 LSB
     - 0.03 LSB
     - extracted
     - no
   * - largest excursion of IIN beyond VSSA or VDDA in power-down at -20 and +20 uA input
     - ≤ 100 mV
     - 12.80 mV
     - 12.49 mV
     - 13.80 mV
     - extracted
     - yes
   * - wrong decisions of six, at +0.5, -0.5, +0.5, -0.5 LSB and at +22 and -22 uA held current
     - ≤ 0
     - 0
     - 0
     - 0
     - schematic
     - yes
   * - wrong decisions of four, at +0.25 and -0.25 LSB held current, each after a decision of either sign
     - ≤ 0
     - 0
     - 0
     - 0
     - schematic
     - yes
   * - comparator input above its quiescent voltage at +22 uA, from the strobe to the end of the hold
     - ≤ 150 mV
     - 63.39 mV
     - 113 mV
     - 77.61 mV
     - schematic
     - yes
   * - comparator input below its quiescent voltage at -22 uA, from the strobe to the end of the hold
     - ≥ -150 mV
     - -54.30 mV
     - -36.26 mV
     - -91.12 mV
     - schematic
     - yes
   * - least spacing td of the switch events after a clock edge
     - ≥ 1 ns
     - 1.41 ns
     - 2.37 ns
     - 1.05 ns
     - schematic
     - yes
   * - greatest spacing td of the switch events after a clock edge
     - ≤ 3 ns
     - 1.72 ns
     - 2.96 ns
     - 1.26 ns
     - schematic
     - yes
   * - switch events out of order (sample open, steering make, break, make, each at least 0.5 ns after the step before), repeated or stray
     - ≤ 0
     - 0
     - 0
     - 0
     - schematic
     - yes
   * - lowest copier node at which the sink, switch included, is within 0.1 % of its current at the top of the node range
     - ≤ 350 mV
     - 309 mV
     - 312 mV
     - 327 mV
     - extracted
     - yes
   * - sink current against the current entering IREF, worst over the copier node range
     - ≥ -0.5, ≤ 0.5 %
     - -0.04 %
     - -0.04 %
     - -0.05 %
     - extracted
     - yes
   * - source current against the current entering IREF, worst over the copier node range
     - ≥ -0.5, ≤ 0.5 %
     - 0.06 %
     - -0.04 %
     - 0.11 %
     - extracted
     - yes
   * - sink current at its first use, 3.4 us after power-down release, against its settled value
     - ≥ -0.1, ≤ 0.1 %
     - 0 %
     - -0.00 %
     - 0.00 %
     - extracted
     - yes
   * - source current at its first use, 3.4 us after power-down release, against its settled value
     - ≥ -0.1, ≤ 0.1 %
     - -0.00 %
     - 0.00 %
     - 0.00 %
     - extracted
     - yes
   * - sampled noise of the acquisition, copier 3 with its extra capacitance from the input source, worst from -20 to +20 uA
     - ≤ 0.5 LSB
     - 0.74 LSB
     - 0.61 LSB
     - 0.78 LSB
     - model
     - no
   * - sampled noise of step 1 or 2, one holder into a sampler, with or without the extra capacitance, worst from -20 to +20 uA
     - ≤ 0.5 LSB
     - 1.01 LSB
     - 0.79 LSB
     - 1.08 LSB
     - model
     - no
   * - sampled noise of step 3, two holders and the reference into copier 3, with or without the extra capacitance, worst from -20 to +20 uA
     - ≤ 0.5 LSB
     - 1.30 LSB
     - 1.02 LSB
     - 1.40 LSB
     - model
     - no
   * - comparator's input-referred noise at each decision, within the quarter-LSB decision margin
     - ≤ 0.25 LSB
     - 0.08 LSB
     - 0.07 LSB
     - 0.10 LSB
     - model
     - yes
   * - copier_settle_p at 85 C; at slow_cold this is ss, 1.62 V, 85 C with high passives
     - ≥ -0.5, ≤ 0.5 LSB
     - -0.39 LSB
     - -0.89 LSB
     - -0.09 LSB
     - schematic copier
     - no
   * - copier_settle_m at 85 C; at slow_cold this is ss, 1.62 V, 85 C with high passives
     - ≥ -0.5, ≤ 0.5 LSB
     - 0.16 LSB
     - 0.50 LSB
     - 0.07 LSB
     - schematic copier
     - no
   * - rail_supply_m at 1.62 V and -20 C; at fast_hot this is ff, 1.62 V, -20 C
     - ≥ -0.25, ≤ 0.25 LSB
     - -0.16 LSB
     - -0.13 LSB
     - -0.21 LSB
     - schematic copier
     - yes
   * - loop_comparator at 1.62 V and 85 C; at fast_hot this is ff, 1.62 V, 85 C
     - ≥ 55 deg
     - not measured
     - not measured
     - not measured
     - schematic copier
     - no
   * - inl_high at the typical corner
     - ≤ 3 LSB
     - 0.78 LSB
     - not judged
     - not judged
     - model
     - yes
   * - shortest phase delay tap of the routed design, Liberty ss_100C_1v60 and ss_n40C_1v60, no derate
     - ≥ 1 ns
     - 2.53 ns
     - not judged
     - not judged
     - routed netlist
     - yes
   * - longest phase delay tap of the routed design, Liberty ss_100C_1v60 and ss_n40C_1v60, no derate
     - ≤ 3 ns
     - 2.84 ns
     - not judged
     - not judged
     - routed netlist
     - yes
