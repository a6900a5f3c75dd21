# camber-copier

camber-copier is a 10-bit current-mode cyclic ADC hard macro on SKY130, the column converter of an imaging chip. It converts a bipolar input current of ±20 uA full scale against a 20 uA bench reference (LSB = 39.06 nA) at 250 kS/s from a 10 MHz clock, with a power-down pin and a counted wake-up. Three class AB regulated cascode current copiers run the nonrestoring cyclic algorithm: each copier's NMOS and PMOS memory devices sample from, and drive into, the same node, so no bias switches are needed. The analog core is hand-written ngspice subcircuits on the kit's devices, and the sequencer is SystemVerilog, co-simulated in ngspice through d_cosim and Icarus. A real-number SystemVerilog model, fitted at each corner from block runs on the transistors, gives the linearity and the spectrum, and doc/datasheet.rst is the datasheet.

## Block diagram

```
              IN3_SW           T13_SW                T1C_SW
   IIN ──┬──────/ ─────┬─── X3 ──/ ─── X1 ────────────/ ─── CIN ──> camber_comparator ──> BIT
         │             │      │                                          ^ STROBE
         │   IND_SW    │      │  T23_SW
         └─────/ ───┐  │      └───/ ─── X2          copiers 1, 2, 3 (camber_copier): X, S, VCOP
                    │  │
                  DUMP <── camber_reference: source and sink, each steered to X3 or DUMP
                    ^              ^ IREFN
                    │              │
   IREF ──> camber_reference input diode ──> camber_bias: VCOP rail, VBN, VBP, booster bias, DUMP
                                                   ^ READY (memory wells, camber_well, held at VDDA until READY)

   CLK, PD ──> camber_sequencer (Icarus, d_cosim) ──> step enables ──> camber_phase_delay ──> *_SW
               CODE[9:0], VALID, READY <──┘   BIT ──> bit register
```

| cell | what it holds |
|---|---|
| camber_copier | class AB memory pair (nfet_01v8 and pfet_01v8_lvt, n-well on a memory well of its own, camber_well), LVT PMOS and NMOS cascodes, one current-mirror booster per side, memory capacitors returned to each device's own source (about 0.85 pF on each gate, and 1.1 pF more switched on by W in acquisition and bit cycles 0 and 1), sample switches with half-size dummies behind a series switch from the node, which opens last so that the node's swing in hold does not couple onto the gates; drawn, and simulated from its extraction |
| camber_switch | transmission gate with its two-inverter driver from VDDA |
| camber_reference | cascoded input diode on IREF, 1:1 sink and source (3,000 um2 NMOS, 1,125 um2 PMOS) in common-centroid rows, make-before-break steering to X3 or DUMP, mirror gates held at their working voltage in power-down; drawn, and simulated from its extraction |
| camber_comparator | shunt-feedback inverter on VCOP with LVT follower clamps, matched reference inverter with a dummy transfer switch closed by T1C, StrongARM latch with set-reset output |
| camber_bias | filtered booster bias from IREFN, class AB replica on a well of its own and the VCOP regulator (6 to 14 MHz), booster references VBN and VBP, the dump pair's well, the dump node and its power-down park to VSSA |
| camber_well | one copier's memory well: 14 pF returned to VCOP, filtered from VDDA over about 20 us, held at VDDA until READY |
| camber_phase_delay | sky130_fd_sc_hd clock delay cells that order each switch enable after every clock edge, simulated from the kit's cell layouts as Magic extracts them |
| camber_sequencer | step counter (5 clocks of acquisition, two-clock steps in bit cycles 0 and 1), bit register, capacitor selects W1 to W3, CODE and VALID, READY on the 22nd clock edge after power-down release (two synchronising stages and 20 counted clocks) |
| camber_logic | the sequencer and the phase delay as one design for the stock OpenROAD flow |
| camber_model | real-number SystemVerilog model of the converter with the sequencer inside, fitted from block runs at each corner |
| camber_core | wires the leaf cells, with estimated wire capacitance on the nets between them; every transistor deck includes it |

## Results

The table is the `spec/table.md` that `signoff run -j 8 signoff/camber_copier.toml` (signoff 1.6c) wrote in the CI run of a fresh clone of 04e0a8a on 2026-12-23 from 17:39 UTC, for the sources of this revision. The copier and the reference are simulated from their extracted layouts (with parallel fingers merged and shorted dummies dropped) in every transistor bench, except where a bench opens a copier's loops or reads its memory devices (the opened copier, camber_copier_open, stays a schematic). The status column reads "on the schematic" because the bias block, the switches, the comparator and the phase delay are not drawn and are simulated from their netlists in the same benches. The model rows (ENOB, INL, DNL and the model's codes) come from the real-number model fitted at each corner; the logic rows from Icarus; the flow rows from the routed logic timed by OpenSTA. Worst is the worst value over the corners (tt, slow_cold and fast_hot) and, for the mismatch row, over 10 fixed-seed samples at each. The rows after the locked ones are the project's own. A row that is missed is listed with its reason in `signoff/pending`, which CI prints. The sampled noise is an estimate from .noise, because ngspice has no periodic noise analysis. The datasheet (doc/datasheet.rst) gives every row at each corner, from `doc/results.rst`, which `tools/results_table.py` writes from the run's values. Its plots of the model's ramp and spectrum (fast_hot) and of the wake-up on transistors (tt) are drawn by `python3 tools/datasheet_plots.py` from the same run's model and wake folders.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| code error at -18 uA input against the bench Iref, typical corner | at least -6, at most 6 | -1.0361 | LSB | tt | -1.0361 | -1.0361 | met on the schematic |
| code error at -6 uA input against the bench Iref, typical corner | at least -6, at most 6 | -1.1282 | LSB | tt | -1.1282 | -1.1282 | met on the schematic |
| code error at +8 uA input against the bench Iref, typical corner | at least -6, at most 6 | -0.2851 | LSB | tt | -0.2851 | -0.2851 | met on the schematic |
| code error at +18 uA input against the bench Iref, typical corner | at least -6, at most 6 | -0.010874 | LSB | tt | -0.010874 | -0.010874 | met on the schematic |
| code error at -18 uA input against the bench Iref, no trim | at least -6, at most 6 | -2.2567 | LSB | fast_hot | -2.2567 | 0.082017 | met on the schematic |
| code error at -6 uA input against the bench Iref, no trim | at least -6, at most 6 | -1.3143 | LSB | fast_hot | -1.3143 | -0.94402 | met on the schematic |
| code error at +8 uA input against the bench Iref, no trim | at least -6, at most 6 | -0.57641 | LSB | fast_hot | -0.57641 | -0.2529 | met on the schematic |
| code error at +18 uA input against the bench Iref, no trim | at least -6, at most 6 | -0.82638 | LSB | slow_cold | -0.82638 | -0.010874 | met on the schematic |
| zero-input code against mid-scale (511.5), no trim | at least -3, at most 3 | -1.5 | LSB | slow_cold | -1.5 | -0.5 | met on the schematic |
| zero-input code against mid-scale (511.5), every fixed-seed mismatch sample at every corner | at least -3, at most 3 | -5.5 | LSB | slow_cold sample 2 | -5.5 | 1.5 | missed on the schematic |
| power-down release to the ready flag | at most 3 | 2.1508 | us | tt | 2.1508 | 2.1508 | met on the schematic |
| first conversion after ready against the settled code of the same input | at least -2, at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| mean analog supply current while converting | at most 250 | 196.19 | uA | tt | 196.19 | 196.19 | met on the schematic |
| mean analog supply current in power-down, from a transient | at most 1 | 0.54848 | uA | fast_hot | 0.54848 | 0.54848 | met on the schematic |
| sampled noise of one copier, rms, estimated from .noise | at most 0.25 | 1.0782 | LSB | fast_hot | 0.80695 | 1.0782 | missed on the schematic |
| least Vds - Vdsat of every memory and cascode device at full-scale residue, sample and hold | at least 0 | 112.23 | mV | slow_cold | 112.23 | 112.23 | met on the schematic |
| phase margin of the NMOS booster loop in hold | at least 55 | 75.19 | deg | tt | 75.19 | 79.09 | met on the schematic |
| phase margin of the PMOS booster loop in hold | at least 55 | 70.01 | deg | fast_hot | 70.01 | 72.44 | met on the schematic |
| phase margin of the copier rail regulator at its lightest and heaviest load | at least 55 | 99.65 | deg | fast_hot | 99.65 | 119.7 | met on the schematic |
| phase margin of the comparator's shunt-feedback loop | at least 55 | 78.87 | deg | slow_cold | 78.87 | 83.3 | met on the schematic |
| model ENOB from a 2,048-point coherent sine | at least 8.5 | 8.1593 | bits | fast_hot | 8.1593 | 8.3038 | missed on the schematic |
| model INL, highest, from a ramp histogram | at most 3 | 0.89698 | LSB | slow_cold | 0.77395 | 0.89698 | met on the schematic |
| model INL, lowest, from a ramp histogram | at least -3 | -0.96309 | LSB | slow_cold | -0.96309 | -0.5079 | met on the schematic |
| model DNL, highest, from a ramp histogram | at most 0.75 | 0.75316 | LSB | fast_hot | 0.46401 | 0.75316 | missed on the schematic (stretch) |
| model DNL, lowest, from a ramp histogram | at least -0.75 | -0.9377 | LSB | slow_cold | -0.9377 | -0.43648 | missed on the schematic (stretch) |
| model ENOB from a 2,048-point coherent sine | at least 9.3 | 8.1593 | bits | fast_hot | 8.1593 | 8.3038 | missed on the schematic (stretch) |
| model code minus transistor code at -18 uA | at least -2, at most 2 | 2 | LSB | fast_hot | 1 | 2 | met on the schematic |
| model code minus transistor code at -6 uA | at least -2, at most 2 | 2 | LSB | fast_hot | 1 | 2 | met on the schematic |
| model code minus transistor code at +8 uA | at least -2, at most 2 | 1 | LSB | fast_hot | 0 | 1 | met on the schematic |
| model code minus transistor code at +18 uA | at least -2, at most 2 | -1 | LSB | slow_cold | -1 | 1 | met on the schematic |
| failed checks of the self-checking sequencer bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed sequencer at the slow corner, 5% derate | at least 0 | 2.9753 | ns | tt | 2.9753 | 2.9753 | met |
| worst setup slack of the routed sequencer at the fast corner, 5% derate | at least 0 | 4.3488 | ns | tt | 4.3488 | 4.3488 | met |
| worst hold slack of the routed sequencer at the slow corner, 5% derate | at least 0 | 0.6864 | ns | tt | 0.6864 | 0.6864 | met |
| worst hold slack of the routed sequencer at the fast corner, 5% derate | at least 0 | 0.2113 | ns | tt | 0.2113 | 0.2113 | met |
| held +20 uA moved by 20 uA more load on VCOP once the copier holds | at least -0.5, at most 0.5 | -0.24038 | LSB | fast_hot | -0.24038 | -0.11366 | met on the schematic |
| held -20 uA moved by 20 uA more load on VCOP once the copier holds | at least -0.5, at most 0.5 | -0.34304 | LSB | fast_hot | -0.34304 | -0.22221 | met on the schematic |
| held +20 uA moved by a 1 mV step on VDDA once the copier holds | at least -0.25, at most 0.25 | -0.14182 | LSB | fast_hot | -0.14182 | -0.12544 | met on the schematic |
| held -20 uA moved by a 1 mV step on VDDA once the copier holds | at least -0.25, at most 0.25 | -0.17254 | LSB | fast_hot | -0.17254 | -0.12979 | met on the schematic |
| sampling copier against what a copier holding +20 uA feeds it, 86.5 ns after the transfer makes | at least -0.5, at most 0.5 | -0.47203 | LSB | slow_cold | -0.47203 | -0.087227 | met on the schematic |
| sampling copier against what a copier holding -20 uA feeds it, 86.5 ns after the transfer makes | at least -0.5, at most 0.5 | 0.46078 | LSB | slow_cold | 0.065562 | 0.46078 | met on the schematic |
| sampling copier with its extra capacitance against what a copier holding +20 uA feeds it, 186.5 ns after the transfer makes | at least -0.5, at most 0.5 | -0.0919 | LSB | slow_cold | -0.0919 | 0.0031795 | met on the schematic |
| sampling copier with its extra capacitance against what a copier holding -20 uA feeds it, 186.5 ns after the transfer makes | at least -0.5, at most 0.5 | 0.019836 | LSB | tt | -0.016368 | 0.019836 | met on the schematic |
| copier with its extra capacitance 491 ns after the input switch makes on +20 uA, against 695 ns, after holding -20 uA | at least -0.5, at most 0.5 | -0.001792 | LSB | tt | -0.001792 | 0.001024 | met on the schematic |
| copier with its extra capacitance 491 ns after the input switch makes on -20 uA, against 695 ns, after holding +20 uA | at least -0.5, at most 0.5 | -0.00384 | LSB | fast_hot | -0.00384 | -0.001024 | met on the schematic |
| least Vds - Vdsat of every memory and cascode device at full-scale residue, sample and hold, every corner | at least 0 | 51.776 | mV | fast_hot | 51.776 | 112.23 | met on the schematic |
| step between the codes of inputs 2.5 LSB either side of zero, against the ideal step | at least -1.5, at most 1.5 | 1.9641 | LSB | slow_cold | 0.031081 | 1.9641 | missed on the schematic |
| largest excursion of IIN beyond VSSA or VDDA in power-down at -20 and +20 uA input | at most 100 | 13.804 | mV | fast_hot | 12.486 | 13.804 | met on the schematic |
| wrong decisions of six, at +0.5, -0.5, +0.5, -0.5 LSB and at +22 and -22 uA held current | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong decisions of four, at +0.25 and -0.25 LSB held current, each after a decision of either sign | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| comparator input above its quiescent voltage at +22 uA, from the strobe to the end of the hold | at most 150 | 112.65 | mV | slow_cold | 63.389 | 112.65 | met on the schematic |
| comparator input below its quiescent voltage at -22 uA, from the strobe to the end of the hold | at least -150 | -91.119 | mV | fast_hot | -91.119 | -36.264 | met on the schematic |
| least spacing td of the switch events after a clock edge | at least 1 | 1.0494 | ns | fast_hot | 1.0494 | 2.3709 | met on the schematic |
| greatest spacing td of the switch events after a clock edge | at most 3 | 2.9587 | ns | slow_cold | 1.2582 | 2.9587 | met on the schematic |
| switch events out of order (sample open, steering make, break, make, each at least 0.5 ns after the step before), repeated or stray | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| lowest copier node at which the sink, switch included, is within 0.1 % of its current at the top of the node range | at most 350 | 326.97 | mV | fast_hot | 308.71 | 326.97 | met on the schematic |
| sink current against the current entering IREF, worst over the copier node range | at least -0.5, at most 0.5 | -0.047126 | % | fast_hot | -0.047126 | -0.038342 | met on the schematic |
| source current against the current entering IREF, worst over the copier node range | at least -0.5, at most 0.5 | 0.10968 | % | fast_hot | -0.04239 | 0.10968 | met on the schematic |
| sink current at its first use, 3.4 us after power-down release, against its settled value | at least -0.1, at most 0.1 | -0.00070278 | % | slow_cold | -0.00070278 | 5.0169e-05 | met on the schematic |
| source current at its first use, 3.4 us after power-down release, against its settled value | at least -0.1, at most 0.1 | 0.00045178 | % | slow_cold | -5.0146e-05 | 0.00045178 | met on the schematic |
| sampled noise of the acquisition, copier 3 with its extra capacitance from the input source, worst from -20 to +20 uA | at most 0.5 | 0.78429 | LSB | fast_hot | 0.6102 | 0.78429 | missed on the schematic |
| sampled noise of step 1 or 2, one holder into a sampler, with or without the extra capacitance, worst from -20 to +20 uA | at most 0.5 | 1.0809 | LSB | fast_hot | 0.78959 | 1.0809 | missed on the schematic |
| sampled noise of step 3, two holders and the reference into copier 3, with or without the extra capacitance, worst from -20 to +20 uA | at most 0.5 | 1.4025 | LSB | fast_hot | 1.0235 | 1.4025 | missed on the schematic |
| comparator's input-referred noise at each decision, within the quarter-LSB decision margin | at most 0.25 | 0.10438 | LSB | fast_hot | 0.070641 | 0.10438 | met on the schematic |
| copier_settle_p at 85 C; at slow_cold this is ss, 1.62 V, 85 C with high passives | at least -0.5, at most 0.5 | -0.88671 | LSB | slow_cold temp=85 | -0.88671 | -0.087227 | missed on the schematic |
| copier_settle_m at 85 C; at slow_cold this is ss, 1.62 V, 85 C with high passives | at least -0.5, at most 0.5 | 0.50357 | LSB | slow_cold temp=85 | 0.065562 | 0.50357 | missed on the schematic |
| rail_supply_m at 1.62 V and -20 C; at fast_hot this is ff, 1.62 V, -20 C | at least -0.25, at most 0.25 | -0.21453 | LSB | fast_hot temp=-20 vdd=1.62 | -0.21453 | -0.12979 | met on the schematic |
| loop_comparator at 1.62 V and 85 C; at fast_hot this is ff, 1.62 V, 85 C | at least 55 |  | deg |  |  |  | not measured |
| inl_high at the typical corner | at most 3 | 0.77709 | LSB | tt | 0.77709 | 0.77709 | met on the schematic |
| shortest phase delay tap of the routed design, Liberty ss_100C_1v60 and ss_n40C_1v60, no derate | at least 1 | 2.5343 | ns | tt | 2.5343 | 2.5343 | met |
| longest phase delay tap of the routed design, Liberty ss_100C_1v60 and ss_n40C_1v60, no derate | at most 3 | 2.8408 | ns | tt | 2.8408 | 2.8408 | met |

## Model

`rtl/camber_model.sv` is a chip-level real-number view with the macro's ports (IIN and IREF as real currents). It holds the sequencer itself and follows its step enables: copier 3 takes the input when its sample switch opens at the end of acquisition, copiers 1 and 2 copy copier 3 in steps 1 and 2, the comparator decides on copier 1's copy at the strobe, and copier 3 takes the sum of copiers 1 and 2 with the reference sunk or sourced in step 3. Each copy is one equation:

    i_held = (1 + g) x + a x^2 + o + sigma(x) n,   sigma(x)^2 = v0 + v1 x + v2 x^2

with x the sampled current and n a Gaussian draw from a fixed seed. o, g and a come in two sets, one for a one-clock step without the extra memory capacitance and one for a two-clock step with it, and the noise law in five, one for each kind of transfer (acquisition, steps 1 and 2, step 3) and capacitance state. The comparator's input noise is added at each decision, and the held current drifts by (l0 + l1 i_held) per second from the read that the fit used. The reference's source and sink each carry IREF (1 + e + s x + c x^2), with x the current that copier 3 samples, and the comparator flips at its fitted offset.

The model bench (`tools/model_bench.py`, a command bench of the models configuration) simulates at each corner, through the corner's models and the extracted cells: a drawn copier holding nine currents from -20 to +20 uA into a sampling copier whose memory devices are read 86.5 ns after the transfer makes, and again with the extra capacitance 186.5 ns after (`benches/model_copier.sp`), .noise of each kind of transfer at nine sampled currents (`benches/model_noise.sp`) and of the comparator's front end (`benches/model_noise_comparator.sp`), the comparator bench's decisions at half an LSB of either sign, the reference swept over the copier's node range (`benches/model_reference.sp`), and the four DC inputs on transistors (`benches/model_convert.sp`). It fits every coefficient, prints them, converts the same four pin currents with the model (noise off, as ngspice's devices are silent in a transient), and runs a 2,048-point coherent sine and a ramp of 40,960 conversions from -1.25 to +1.25 times full scale through the model with noise (`benches/model_tb.sv`). `tools/linearity.py` gives SINAD and ENOB from the sine and DNL and INL from the ramp's histogram. The model bench runs its own transistor conversion because a figure named model is taken only from the bench named model, so the convert bench cannot carry the agreement rows.

The sequencer's self-checking bench (`benches/logic_tb.sv`) runs around the ideal model (every coefficient zero) and checks codes, VALID, READY after release, power-down in the middle of a conversion, STROBE, the step enables and the capacitor selects at every clock. The reset test (`benches/logic_reset_tb.sv`) counts unknown outputs. `flow/run.sh` takes `camber_logic` (the sequencer and the phase delay, whose cells are kept) through the stock OpenROAD flow on sky130hd, then times the routed design with OpenSTA at each Liberty corner alone with a 5 % derate.

## Commands

You need the `signoff` command on the PATH, the SKY130 kit under `PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with OpenSTA and the OpenROAD flow scripts under `FLOW_HOME`, GNU make, and Python 3 with pytest and NumPy (matplotlib only to redraw the datasheet's plots). `signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Run the main job, the convert bench at the typical corner (four DC conversions and the step across mid-scale on transistors):

```
make convert
```

Run the tests (pytest on the measurement code, then `signoff run` on every configuration, whole):

```
make test
```

`make all` builds the sequencer for co-simulation, the phase delay netlist (Magic extracts its kit cells from the kit's layouts into build/phase_cells, so the netlist is not kept in git), the layout, and the copier and reference netlists that the models configuration simulates (`make extracted`: Magic's extraction with parallel fingers merged and shorted dummies dropped, in build/extracted_merged). `make phase_models` runs that netlist through ngspice's model check at tt, ss and ff. The Makefile passes signoff `-j` with the cores that the CPU quota grants (`tools/usable_cores.py`), so a container that reports more cores than it may use does not run its benches into their time-outs. `make bench BENCH=copier CORNER=fast_hot` runs one bench at one corner, `make bench BENCH=model CORNER=tt` the model bench, `make logic` the sequencer's checks and `make flow` the stock flow of the logic. Three targets run outside CI: `make crossings` runs the copier, loop, rail, reference, comparator and phase benches at five crossings of the ranges (corners/crossings.toml) and prints a table of their figures, and `make mismatch SAMPLES=N` runs the zero bench with N fixed-seed samples at tt and prints the spread and every seed outside ±3 LSB. `make noise CORNER=fast_hot` breaks the copier bench's held noise down by device group at ±20 uA, with the sampling loop's bandwidth (tables in build/noise/CORNER/tables.md).

## Benches

Each deck is a plain ngspice deck in `benches/`. The converter decks feed IIN and IREF through 10 MOhm and 0.5 pF with a 0 V source into each pin, and CLK and PD through 1 kOhm with 1 ns edges. The ideal code is computed from the currents measured entering IIN and IREF.

| bench | what it runs | time at tt |
|---|---|---|
| convert | wake-up, then -18, -6, +8 and +18 uA and 2.5 LSB either side of zero, one conversion each, in one 26.45 us transient | 10.5 min |
| zero | wake-up, then one conversion with no current into IIN (6.45 us) | 133 s |
| wake | 1.5 us of power-down at -20 uA and then +20 uA input, release, three conversions of -7 uA | 5.3 min |
| copier | one copier sampling and holding ±20 uA into a sampling neighbour, a second holding copier and the reference steering on the node, settling 86.5 ns after the transfer, droop, .noise in sample and hold at -20, 0 and +20 uA, saturation margins | 12 s |
| copier_wide | the same pair with the extra capacitance on, acquiring from the input for 700 ns after a full-scale step (read at 491 ns) and holding into the sampler for two clocks (read 186.5 ns after the transfer) | 12 s |
| rail | a copier holding ±20 uA into a sampling neighbour while VCOP takes 20 uA more load, and while VDDA steps by 1 mV | 28 s |
| loop | loop gain of both boosters, the rail regulator (light and heavy load) and the comparator front end, each opened in hold | 9 s |
| reference | sink and source current against the bench reference over the copier node range, compliance, power-down, and both currents at their first use after release | 6 s |
| comparator | ten decisions (±0.5 LSB, ±22 uA, ±0.25 LSB after each sign) on the bias block's rail and dump node, strobe 40 ns after the transfer makes, input excursion | 7 s |
| phase | the sequencer and the phase delay on its extracted kit cells through one conversion; td and the order of every event at ten edges, one of each kind | 69 s |
| model | the model's block runs (copier transfers and .noise at nine currents, the comparator, the reference sweep), the four DC inputs on transistors with every transfer printed beside the model's own, the fit, and the model's four codes, sine and ramp in Icarus | 9.3 min |
| logic | the sequencer's self-checking bench around the model and its reset test, in Icarus (no corner) | 6 s |
| flow | the stock OpenROAD flow on camber_logic, KLayout DRC, and OpenSTA at four Liberty corners (no corner) | 111 s |

Each time is the wall time of that bench at tt (the logic and flow benches have no corner) in the CI run of a fresh clone of 04e0a8a on 2026-12-23 from 17:39 UTC (from its deck's creation to its figures), with eight simulations at once on this machine (8 cores), so a bench alone runs faster. That run took 31.3 minutes wall and 165 CPU-minutes (9,840 s user and 64 s sys): 23 minutes for the spec check, 8 for the planted faults (the model bench once, at tt, under the model fault) and a minute for the layout configuration. The 33 zero runs, the model bench and the converter decks take most of the spec check, and those decks carry the phase delay's extracted kit cells, about 630 of their 940 transistors once the copier's and the reference's fingers are merged (design notes, Run time of the converter decks, and Phase delay on extracted kit cells).

## Layout

The copier and the reference are drawn by `layout/camber_core_layout.tcl` from the kit's Magic device generators. `make layout`, which `make all` runs, writes `build/layout/camber_copier.gds` and `camber_reference.gds`. Each copier device is one line of a table at the top of its section (model, W, L, fingers, nets, row), so you change a size by editing that line and the netlist and running `make layout`. Every contact rises on metal 2 to a metal-3 track in a channel beside its row, and a net in more than one channel has a metal-4 trunk over the rows. The memory gates GN and GP run between guard tracks and trunks of VSSA and VCOP, left of the rows, away from X and the switch drivers.

| cell | drawn | area |
|---|---|---|
| camber_copier | XMN and XMP each with a dummy finger at both ends and a dummy row above and below, in one guard ring; memory capacitors beside their devices, the extra ones beside them with their switches; rows: NMOS booster, NMOS side, switch drivers, PMOS side, PMOS booster | 18,086 um2 |
| camber_reference | XMN1, XMN2 and XMN5 in five common-centroid rows of two-finger units, XMP1 and XMP2 in four; cascodes, bias and the four steering switches drawn flat | 49,246 um2 |

![camber_copier](doc/img/camber_copier.png) ![camber_reference](doc/img/camber_reference.png)

The two pictures are generated: `$PYTHON_EXE tools/layout_png.py build/layout doc/img` draws them with the kit's KLayout layer colours from the GDS that `make layout` writes for this revision.

`signoff/camber_core_layout.toml` checks DRC (KLayout and Magic), LVS (Magic and netgen) and extraction of both cells, holds each to its own bench rows (a copier alone at the bias block's rail and references, and the reference's sink and source), and plants a layout fault (an end dummy of each memory device on the drain net) that LVS catches. `signoff/camber_copier.toml` simulates the extracted cells with their wiring capacitance.

## Files

| folder | contents |
|---|---|
| cells | one subcircuit per block |
| benches | ngspice decks and the shared drive and d_cosim includes, the model's block decks and its record testbench, and the sequencer's self-checking bench and reset test |
| rtl | camber_sequencer, the structural camber_phase_delay, camber_logic for the flow, and the real-number camber_model |
| flow | the stock OpenROAD flow's configuration, constraints and timing script for camber_logic, and the script that runs it |
| tools | figures from the transients, the copier bench's worst cases, the loop gains and the phase order, the model bench, SINAD and INL from the model's records, the flow's figures, the datasheet's table and plots, the crossing table and the mismatch spread, the generator of the phase delay netlist and its model check, and the count of usable cores for signoff |
| tests | pytest cases for the tools, and the planted faults (two in circuits, one in the layout, one in the logic) |
| signoff | the models configuration with the locked limits, the layout configuration, and the pending list |
| corners | the crossings of the ranges, a configuration outside CI |
| layout | the Magic script that draws the copier and the reference |
| doc | the datasheet, the design review table, the design notes, the records of the three attempts at the copier's sampled noise that its locked row names (doc/attempts), and the pictures (doc/img) |
