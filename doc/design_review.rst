Design review
=============

The plan was reviewed before circuit work by working concrete cases through it: headroom, range, stability and start-up at the worst corner, the sequencer's order of events, and the CPU time of the longest run. Every finding R1 to R9 was fixed in the plan before the first circuit. R10 to R13 were found by the benches, and R14 to R16 by a second review of the plan, each then simulated on the circuit at one corner before it was fixed. C1 to C5 come from a review of the copier at full-scale residue, and R17 to R23 were found while the corners were closed and the core was drawn. D1 to D3 come from a review of the noise by the weight of each transfer, and D4 and D5 from a review of the zero code and the phase delay. The last column names the bench that shows the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A long pfet_01v8 has \|VtP\| near 1.06 V, so a class AB replica pair built from it needs 1.70 to 1.83 V and the copier rail cannot sit under 1.62 V less the regulator's dropout.
     - blocks
     - PMOS memory devices are pfet_01v8_lvt with the n-well on VDDA. Reverse body bias lifts \|VtP\| where the rail is low.
     - copier bench (rail voltage and quiescent current printed), loop bench (loop_rail)
   * - R2
     - Hold headroom is set by thresholds, so it is worst at fast_hot. At -18 uA the holding copier's PMOS cascode had no Vsd left.
     - blocks
     - Wide memory devices (Vdsat 0.15 V at 22 uA), booster references near 0.2 V, saturation margin of every memory and cascode device printed.
     - copier bench, sat_margin_mv at every corner (copier_headroom binds slow_cold)
   * - R3
     - With a regular PMOS cascode its gate must sit near 0.16 V, below what an NMOS-input booster reaches. The comparator's PMOS clamp would not conduct.
     - blocks
     - LVT PMOS cascodes and clamp. Both boosters are current-mirror amplifiers whose output swings to within 0.2 V of either rail.
     - loop bench (loop_booster_p), copier bench margin, comparator bench input excursion
   * - R4
     - At 0.4 V overdrive the reference sink needs 0.53 V and runs 2 to 9 % low when copier 3 pulls its node to VtN.
     - blocks
     - Sink at 0.25 V overdrive under a wide cascode, 3,000 um2 per device, compliance of 0.35 V or less.
     - reference bench (sink compliance and errors at every corner), zero bench
   * - R5
     - Make-before-break steering had no safe slot, so the dump path could make before copier 3's sample switch opened.
     - blocks
     - Four events at each clock edge, td apart, from kit delay cells. T23 later joined the currents that make at td between steps 1 and 2, because X3 floated for td there (design notes, The split at slow_cold).
     - phase bench (order at every corner), convert and wake benches, logic bench (step enables and their overlap at every clock)
   * - R6
     - Two delay cells per tap give td under the 1 ns floor at the fast corner.
     - costs margin
     - Delay taps from kit cells simulated on the kit's transistors. Four cells per tap were needed, see the design notes.
     - phase bench (td at every corner)
   * - R7
     - At fast_hot the settling time constant and the holding copier's channel noise exceed their budgets.
     - costs margin
     - Budgets closed at fast_hot with node parasitics, noise budget covering sampler and holding copier.
     - copier bench (settling and .noise in sample and hold)
   * - R8
     - The bench's 10 MOhm shunts take up to 90 nA, so an ideal code computed from the nominal currents is off by 2 to 4 LSB.
     - costs margin
     - The ideal code is computed from the currents measured entering IIN and IREF.
     - convert bench
   * - R9
     - A strobe decoded from the clock would fall on the edge that registers the bit.
     - minor
     - STROBE is registered on the falling edge and held through the next rising edge.
     - comparator bench (decisions at 0.5 LSB), phase bench, logic bench (STROBE held across the registering edge)
   * - R10
     - Found in the copier bench: with 1 um devices the transfer switch drops 0.36 V at 20 uA at slow_cold, so the holding copier's PMOS cascode loses 155 mV of margin.
     - blocks
     - Transfer switch devices 4 um wide, PMOS cascode widened.
     - copier bench (copier_headroom at slow_cold, margin at every corner)
   * - R11
     - Found in the wake bench: the LVT pass device of the rail regulator leaks 0.55 uA at fast_hot in power-down, and the macro draws 1.07 uA.
     - blocks
     - A regular-threshold PMOS in series with the pass device, off in power-down.
     - wake bench (supply_power_down at fast_hot)
   * - R12
     - Found in the phase bench: the kit's transistor netlist of dlygate4sd3_1 is faster than its Liberty, so three cells per tap give td of 0.82 ns at fast_hot.
     - costs margin
     - Four delay cells with an inverter in the middle of each tap.
     - phase bench (td at every corner)
   * - R13
     - Found in the zero bench: a zero input leaves every residue near full scale, so the zero code is set by full-scale copies. It read -5.5 LSB at fast_hot.
     - blocks zero_code
     - The rail regulator's gain, see R15. The zero code is within ±3 LSB at every corner on the extracted core (-2.5 to -1.5 LSB); 2 of 30 mismatch samples are outside (listed), see R21.
     - zero bench (zero_code, zero_code_mismatch)
   * - R14
     - The sampled noise was budgeted at the quiescent current J, but a class AB copier holding 20 uA has several times the gm. A zero input keeps most residues near full scale, so .noise at zero residue understates the noise of normal use.
     - blocks copier_noise
     - The copier bench takes .noise at held currents of -20, 0 and +20 uA and reports the worst. Its PMOS half is read against VCOP, the node that its memory capacitor returns to. The model's noise must depend on the residue. The row is still missed (0.79 to 1.07 LSB at full scale) and listed, see C2.
     - copier bench (copier_noise at every corner)
   * - R15
     - The memory capacitor holds the PMOS gate to VCOP, but the well stays on VDDA, so a rail change between sample and hold moves the held current through the body effect. At fast_hot 20 uA more load on VCOP moved it by 6.7 mV and a held -20 uA by -5.0 LSB, and 1 mV on VDDA moved it by -1.2 LSB (-1.8 LSB at slow_cold), in the rail bench on the circuit before the change.
     - blocks zero_code
     - The regulator's loop gain went from 5 to 35 up to 35 to 90, and the memory wells sit on a copy of VDDA filtered over about 10 us. The supply step now moves a held current by 0.16 LSB or less. The well now returns to the rail (R18); the load step still moves a held current by up to 0.6 LSB at fast_hot (listed).
     - rail bench (rail_load_p, rail_load_m, rail_supply_p, rail_supply_m at every corner)
   * - R16
     - In power-down every mirror is off and VCOP is grounded, so nothing holds IIN. With 20 uA drawn from IIN, it went 436 mV below VSSA at fast_hot, where substrate junctions conduct.
     - blocks
     - An NMOS switch on PD parks the dump node at VSSA, and the input's dump switch is closed in power-down. IIN stays within 15 mV of VSSA, and the power-down supply current is taken at -20 and +20 uA.
     - wake bench (power_down_input and supply_power_down)
   * - C1
     - Noise was budgeted at the quiescent current, but a zero input keeps most residues near full scale, where the class AB pair has several times its gm. The copier bench read 1.19 to 1.41 LSB against 0.25.
     - blocks copier_noise
     - The copier bench takes the worst of held -20, 0 and +20 uA with both holding copiers and the reference on the node. The model's noise follows the held current, and its ENOB is 7.95 to 8.26 bits against 8.5 (listed). The row stays missed (see C2).
     - copier bench (copier_noise, every corner); model bench (enob)
   * - C2
     - The sampled noise floor at full scale is about gm sqrt(gamma kT/C) for the conducting device plus the holder's channel noise, with the time constant set by both gate capacitors. At 91 ns a quarter LSB is out of reach.
     - blocks copier_noise
     - Three attempts at the row's definition are recorded in the design notes (1.14, 1.12 and 0.90 LSB at fast_hot, the last unsettled). The row is listed with its best settled figure and this analysis.
     - copier bench; design notes (Sampled noise)
   * - C3
     - VCOP plus the regulator's dropout must stay under 1.62 V at slow_cold, which caps the quiescent current.
     - blocks
     - The quiescent current was doubled (replica 5.6 uA), which puts VCOP at 1.35 V at slow_cold, 0.27 V under the supply.
     - copier bench (vcop_v), loop bench (loop_rail)
   * - C4
     - A held -20 uA copy was 4.3 to 5.0 LSB short 91 ns after its transfer. The cause was the rail ringing after each step load (R17), not the booster's slew: three times the booster tail current changed nothing.
     - blocks dc_code, zero_code_mismatch
     - A faster rail regulator without a slow mirror pole, and the memory well returned to the rail.
     - copier bench (copier_settle_p, copier_settle_m, every corner)
   * - C5
     - At full scale the memory devices sat 20 to 80 mV from saturation, and the bias lines carried tens of nanoamperes of noise into the held current.
     - costs margin
     - About 3 pF on each bias line, 0.8 pF on each booster reference, and booster references raised to 0.25 V (memory devices 50 to 70 mV further into saturation at fast_hot).
     - copier bench (.noise breakdown in the design notes, copier_margin)
   * - R17
     - Found in the copier bench: the rail regulator's large mirror loads put a pole and zero near 2 MHz, so the rail rang for 150 to 200 ns after each step load, and a class AB sampler memorised about C dVCOP/dt of error (2.4 LSB at tt).
     - blocks
     - Mirror loads of 16 um by 2 um and a 24 uA tail, a loop of 8 to 16 MHz. The lower DC gain is made harmless by R18; the loads later became 48 um by 2 um (R23).
     - copier bench (settling rows), loop bench (loop_rail), rail bench
   * - R18
     - Found in the rail bench: with the memory well on filtered VDDA, every rail step moved the held PMOS currents through the body effect (60 nA per mV at -20 uA). Returned to the rail, the well would be lifted 1 V above VDDA on release, and the replica's body would feed the rail back into VREF.
     - blocks
     - The well's 7 pF returns to VCOP, a switch holds the well at VDDA until READY, and the replica has a well of its own.
     - rail bench (rail_load_m), wake bench (first_code), loop bench (loop_rail)
   * - R19
     - Found in the reference bench: in power-down IREFN was grounded, and on release the bench current recharged 57 pF of mirror gate, so the reference was 0.22 to 0.37 % off at its first use at slow_cold.
     - blocks
     - IREFN stays on IREF in power-down, and the legs from VDDA are opened instead.
     - reference bench (reference_wake_sink, reference_wake_source)
   * - R20
     - Found in the comparator bench: the transfer switch's charge rang only the signal front end, so quarter-LSB decisions went wrong at tt and slow_cold.
     - costs margin
     - A dummy switch on the reference input closes with T1C, and the front's trip point meets the copier's quiescent node.
     - comparator bench (comparator_decisions, comparator_margin)
   * - R21
     - Found by extraction: the first drawing coupled 5 fF from X and from the booster output onto the NMOS memory gate, and the zero code moved by 21 LSB.
     - blocks zero_code
     - Guard tracks and trunks of VSSA and VCOP around GN and GP, gate trunks left of the rows, driver and X tracks kept apart from the gate risers. The copier's full-scale transfer errors fell from +0.99 and -3.26 to -0.10 and -0.64 LSB at tt, and the zero code to -2.5 LSB; the mid-scale step and two mismatch samples stay listed.
     - zero bench on the extracted core (zero_code)
   * - R22
     - Found in the reference bench: the bias block's widened BP leg mirror (45 um by 20 um) had its gate grounded in power-down and drew about 6 pC from IREFN on release, so the reference was 0.11 to 0.13 % off at its first use at slow_cold.
     - costs margin
     - The mirror's gate stays on IREFN in power-down, and a drain switch on PD stops the leg.
     - reference bench (reference_wake_sink, reference_wake_source), wake bench (supply_power_down)
   * - R23
     - Found in the rail bench: at fast_hot the error amplifier's 16 um by 2 um output load sat at the edge of triode 0.4 V under VDDA, the loop gain was 9.4, and 20 uA more rail load moved a held current by 0.6 LSB.
     - costs margin
     - Loads of 48 um by 2 um (Vdsat about 0.2 V): loop gain 13.1 at fast_hot, 100 to 120 degrees at 6 to 14 MHz.
     - rail bench (rail_load_p, rail_load_m), loop bench (loop_rail)
   * - R24
     - Found at review off the table: two inputs about 5 LSB apart across zero converted 8 codes apart at tt, because either side of zero every residue runs through full-scale copies of one sign, and the +20 uA and -20 uA transfer errors differ.
     - blocks zero_code_mismatch
     - Not fixed: the sample switches' charge was tried in three attempts (design notes). The case is an own row, listed with its figure.
     - convert bench (mid_scale_step, every corner)
   * - R25
     - Found at review: the copier bench picked its worst saturation margin and its worst noise in ngspice control code, which no test exercised.
     - costs margin
     - The bench prints every window's margin of each device and the noise at each held current; tools/copier_figures.py picks the worst, with pytest cases (a known answer, unequal values in both orders, a sign kept, garbled and missing logs). The rail bench picks no worst.
     - copier bench (copier_margin, copier_headroom, copier_noise); tests/test_copier_figures.py
   * - R26
     - Found at review: the converter decks' run time (33 zero runs, two thirds of CI) puts a fresh clone's CI past two hours on a two-core machine.
     - blocks CI
     - KLU, a 5 ns step ceiling and chgtol of 5e-14 C, each checked for unchanged codes (design notes, Run time of the converter decks). The phase delay's kit cells remain the larger cost.
     - every converter deck; the fresh-clone CI times in the design notes
   * - R27
     - Found at review: the datasheet omitted that PD, the sequencer's only reset, must be high at power-up, and gave one latch decision's power-down current.
     - documents only
     - Pin table and Wake-up say both: 0.55 and 0.65 uA.
     - datasheet (Pins, Wake-up)
   * - D1
     - The floor analysis took the time constant from Cn + Cp but the noise from one gate's capacitance, and the breakdown seemed to give the sampler's memory devices a gamma near 3.8 against 0.9 for the holder's, with a third of the variance in no listed device.
     - costs margin, blocks enob
     - The floor is gm sqrt(gamma kT/(Cn + Cp + Cx)). The breakdown by device accounts for the whole total: the "excess" is the kit's nfet_01v8 (gamma 1.8 to 2.0 against 0.73 to 0.78 for the LVT PMOS), read with one gm for both; the unlisted third is mostly the regulator (19.7 nA at fast_hot), whose noise reaches the node through the PMOS memory capacitor in sample. The sampling loop does not peak at tt or fast_hot (0.73 dB at slow_cold), and only 4 to 11 % of the variance lies below 2 MHz. No excess was removed: a larger rail capacitor halved the regulator's share but cost the settling and rail rows (design notes, Clock allocation and switched memory capacitance).
     - make noise at every corner (design notes, Sampled noise by device); copier bench (copier_noise)
   * - D2
     - Acquisition and bit cycle 0 carry most of the input-referred noise, yet every transfer had the same capacitance and one clock, and 11 of the 40 clocks sat in acquisition.
     - blocks enob
     - Acquisition takes 5 clocks and the steps of bit cycles 0 and 1 two clocks each; a second memory capacitor on each gate (23 um by 23 um, with a transmission gate) is switched on in acquisition and in bit cycles 0 and 1, and moves only on a falling edge while its copier samples. The one-clock windows are sized for 3 td of 13.5 ns, so the fixed capacitors shrank to 19 um by 19 um. The enob row stays listed with the model's figures.
     - logic bench (capacitor select, strobe and step checks), copier and copier_wide benches (settling at 86.5 and 186.5 ns, acquisition after a full-scale step), model bench (enob at every corner)
   * - D3
     - The model's noise bench left the second holder and the reference out of step 3, gave acquisition a holder, fitted the variance against the held current while the model applied it at the sampled one, and had no comparator noise.
     - costs margin
     - One noise law for each kind of transfer and capacitance state (acquisition from the input source, steps 1 and 2 from one holder, step 3 from two holders and the reference), each fitted at the sampled current with its sign; the comparator's input noise from .noise on its front end is added at each decision. The cancellation of a copier's own slow noise was not weighted, because it changes the figure by 3 % (design notes, Sampled noise by device).
     - model bench (noise_acquire_lsb, noise_step_lsb, noise_step3_lsb, noise_comparator_lsb); tests/test_model_bench.py
   * - D4
     - The zero-code split is 3 [e(-FS) - e(+FS)] over a bit cycle, and only the odd part of the full-scale transfer errors splits it, yet the copier bench's odd part explained about 1 LSB of the 2 to 4 LSB that mid_scale_step reads. The 0.3 fF from X to each memory gate predicts an odd error, and the rest was open.
     - blocks zero_code_mismatch and mid_scale_step
     - The zero bench prints every transfer's error. The copier bench's copiers A and B are schematics, so it could not show the extracted coupling (0.46 and 0.53 fF from X to GN and GP); deleting it in the zero decks cut the split at tt from 2.21 to 0.36 LSB. Each gate's sample switches now hang on a middle node behind a series switch from X that opens last (under 0.01 and 0.08 fF from X to the gates). mid_scale_step reads 0.92, 3.03 and -0.03 LSB at tt, slow_cold and fast_hot against 1.97, 4.00 and 0.97; the split at slow_cold and zero_code_mismatch stay listed. Held currents also need reltol 1e-4 to converge (design notes, Simulator tolerance).
     - zero bench (transfer errors, zero_code, zero_code_mismatch), convert bench (mid_scale_step) at every corner; the design notes (Transfer errors at zero input)
   * - D5
     - The kit's standard-cell netlists carry no junction areas and no wiring, so td on them (1.1 to 1.7 ns) was far below the kit's Liberty (4.2 to 4.5 ns a tap at the slow corner), and dlygate4sd3_1's delay stages use the pfet_01v8_hvt bin (W 0.42, L 0.5) that fails the model check at ss, so td at slow_cold read shorter than at tt. The memory-well filter PMOS (W 0.42, L 20) fails the same check.
     - blocks the td rows, costs settling margin
     - Each tap is clkdlybuf4s25_1 and clkdlybuf4s50_1 on either side of a clkinvlp_2, simulated from Magic extractions of the kit's cell layouts made at build. td is 1.41 to 1.71 ns at tt, 2.36 to 2.91 ns at slow_cold and 1.05 to 1.25 ns at fast_hot, and 2.53 to 2.84 ns a tap at the slow Liberty corners. The filter PMOS is two halves of L 10 in series. Every device of the converter passes the model check at tt, ss and ff.
     - phase bench (phase_td_min, phase_td_max, phase_order) and flow bench (flow_td_slow_min, flow_td_slow_max) at every corner; make phase_models; the design notes (Phase delay on extracted kit cells, Model check of the converter)
