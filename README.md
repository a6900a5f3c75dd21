# camber-copier

camber-copier is a 10-bit current-mode cyclic ADC hard macro on SKY130, the column converter of an imaging chip. It converts a bipolar input current of ±20 uA full scale against a 20 uA bench reference (LSB = 39.06 nA) at 250 kS/s from a 10 MHz clock, with a power-down pin and a counted wake-up. Three class AB regulated cascode current copiers run the nonrestoring cyclic algorithm: each copier's NMOS and PMOS memory devices sample from, and drive into, the same node, so no bias switches are needed. The analog core is hand-written ngspice subcircuits on the kit's devices, and the sequencer is SystemVerilog, co-simulated in ngspice through d_cosim and Icarus.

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

   CLK, PD ──> camber_sequencer (Icarus, d_cosim) ──> step enables ──> camber_phase_delay ──> *_SW
               CODE[9:0], VALID, READY <──┘   BIT ──> bit register
```

| cell | what it holds |
|---|---|
| camber_copier | class AB memory pair (nfet_01v8 and pfet_01v8_lvt, n-well on VDDA), LVT PMOS and NMOS cascodes, one current-mirror booster per side, memory capacitors returned to each device's own source, sample switches with half-size dummies |
| camber_switch | transmission gate with its two-inverter driver from VDDA |
| camber_reference | cascoded input diode on IREF, 1:1 sink and source (3,000 um2 NMOS, 1,125 um2 PMOS), make-before-break steering to X3 or DUMP |
| camber_comparator | shunt-feedback inverter on VCOP with LVT follower clamps, matched reference inverter, StrongARM latch with set-reset output |
| camber_bias | booster bias from IREFN, class AB replica and the VCOP regulator, booster references VBN and VBP, the dump node, power-down |
| camber_phase_delay | sky130_fd_sc_hd delay and logic cells that order each switch enable after every clock edge |
| camber_sequencer | step counter, bit register, CODE and VALID, READY 20 clocks after power-down release |
| camber_core | wires the leaf cells, with estimated wire capacitance on every core net; every transistor deck includes it |

## Results

The table is the `spec/table.md` that `signoff run signoff/camber_copier.toml` (signoff 1.6c) wrote on 2026-12-21 for the sources of this revision. Every figure comes from the schematic: no layout is extracted yet, and the real-number model is not built, so its rows are not measured. Worst is the worst value over the corners (tt, slow_cold and fast_hot) and, for the mismatch row, over 10 fixed-seed samples at each. A row that is missed is listed with its reason in `signoff/pending`, which CI prints.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| code error at -18 uA input against the bench Iref, typical corner | at least -6, at most 6 | 1.6832 | LSB | tt | 1.6832 | 1.6832 | met on the schematic |
| code error at -6 uA input against the bench Iref, typical corner | at least -6, at most 6 | -0.24037 | LSB | tt | -0.24037 | -0.24037 | met on the schematic |
| code error at +8 uA input against the bench Iref, typical corner | at least -6, at most 6 | 1.6327 | LSB | tt | 1.6327 | 1.6327 | met on the schematic |
| code error at +18 uA input against the bench Iref, typical corner | at least -6, at most 6 | -0.10136 | LSB | tt | -0.10136 | -0.10136 | met on the schematic |
| code error at -18 uA input against the bench Iref, no trim | at least -6, at most 6 | 3.3961 | LSB | fast_hot | 1.6832 | 3.3961 | met on the schematic |
| code error at -6 uA input against the bench Iref, no trim | at least -6, at most 6 | -0.31875 | LSB | fast_hot | -0.31875 | -0.078848 | met on the schematic |
| code error at +8 uA input against the bench Iref, no trim | at least -6, at most 6 | 1.6327 | LSB | tt | 0.53108 | 1.6327 | met on the schematic |
| code error at +18 uA input against the bench Iref, no trim | at least -6, at most 6 | -2.1284 | LSB | fast_hot | -2.1284 | 0.11537 | met on the schematic |
| zero-input code against mid-scale (511.5), no trim | at least -3, at most 3 | -5.5 | LSB | fast_hot | -5.5 | 2.5 | missed on the schematic |
| zero-input code against mid-scale (511.5), every fixed-seed mismatch sample at every corner | at least -3, at most 3 | 7.5 | LSB | fast_hot sample 1 | -6.5 | 7.5 | missed on the schematic |
| power-down release to the ready flag | at most 3 | 2.1508 | us | tt | 2.1508 | 2.1508 | met on the schematic |
| first conversion after ready against the settled code of the same input | at least -2, at most 2 | 1 | LSB | slow_cold | 0 | 1 | met on the schematic |
| mean analog supply current while converting | at most 250 | 132.46 | uA | tt | 132.46 | 132.46 | met on the schematic |
| mean analog supply current in power-down, from a transient | at most 1 | 0.43177 | uA | fast_hot | 0.43177 | 0.43177 | met on the schematic |
| sampled noise of one copier, rms, estimated from .noise | at most 0.25 | 0.51851 | LSB | fast_hot | 0.42081 | 0.51851 | missed on the schematic |
| least Vds - Vdsat of every memory and cascode device at full-scale residue, sample and hold | at least 0 | 110.95 | mV | slow_cold | 110.95 | 110.95 | met on the schematic |
| phase margin of the NMOS booster loop in hold | at least 55 | 77.1 | deg | slow_cold | 77.1 | 85.35 | met on the schematic |
| phase margin of the PMOS booster loop in hold | at least 55 | 69.86 | deg | tt | 69.86 | 73.44 | met on the schematic |
| phase margin of the copier rail regulator at its lightest and heaviest load | at least 55 | 60.6 | deg | tt | 60.6 | 84.57 | met on the schematic |
| phase margin of the comparator's shunt-feedback loop | at least 55 | 67.34 | deg | slow_cold | 67.34 | 125.2 | met on the schematic |
| model ENOB from a 2,048-point coherent sine | at least 8.5 |  | bits |  |  |  | not measured |
| model INL, highest, from a ramp histogram | at most 3 |  | LSB |  |  |  | not measured |
| model INL, lowest, from a ramp histogram | at least -3 |  | LSB |  |  |  | not measured |
| model DNL, highest, from a ramp histogram | at most 0.75 |  | LSB |  |  |  | not measured (stretch) |
| model DNL, lowest, from a ramp histogram | at least -0.75 |  | LSB |  |  |  | not measured (stretch) |
| model ENOB from a 2,048-point coherent sine | at least 9.3 |  | bits |  |  |  | not measured (stretch) |
| model code minus transistor code at -18 uA | at least -2, at most 2 |  | LSB |  |  |  | not measured |
| model code minus transistor code at -6 uA | at least -2, at most 2 |  | LSB |  |  |  | not measured |
| model code minus transistor code at +8 uA | at least -2, at most 2 |  | LSB |  |  |  | not measured |
| model code minus transistor code at +18 uA | at least -2, at most 2 |  | LSB |  |  |  | not measured |
| failed checks of the self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed sequencer at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack of the routed sequencer at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed sequencer at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed sequencer at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |

## Commands

You need the `signoff` command on the PATH, the SKY130 kit under `PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, GNU make and Python 3 with pytest. `signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Run the main job, the convert bench at the typical corner (four DC conversions on transistors):

```
make convert
```

Run the tests (pytest on the measurement code, then `signoff run` on every configuration, whole):

```
make test
```

`make bench BENCH=copier CORNER=fast_hot` runs one bench at one corner. `make figures` prints the block benches that no row reads yet (reference, comparator, phase) at every corner.

## Benches

Each deck is a plain ngspice deck in `benches/`. The converter decks feed IIN and IREF through 10 MOhm and 0.5 pF with a 0 V source into each pin, and CLK and PD through 1 kOhm with 1 ns edges. The ideal code is computed from the currents measured entering IIN and IREF.

| bench | what it runs | time at tt, one thread |
|---|---|---|
| convert | wake-up, then -18, -6, +8 and +18 uA, one conversion each, in one 18.6 us transient | 4.2 min |
| zero | wake-up, then one conversion with no current into IIN (6.6 us) | 47 s |
| wake | 1 us of power-down, release, three conversions of -7 uA | 2.6 min |
| copier | one copier sampling and holding ±20 uA into a sampling neighbour, a second holding copier and the reference steering on the node, settling 91 ns after the transfer, .noise in sample and hold, saturation margins | 7 s |
| loop | loop gain of both boosters, the rail regulator (light and heavy load) and the comparator front end, each opened in hold | 6 s |
| reference | sink and source current against the bench reference from X = 0.40 to 0.85 V, compliance, power-down | 6 s |
| comparator | six decisions at ±0.5 LSB and ±22 uA, input excursion, supply current | 3 s |
| phase | the sequencer and the phase delay on kit transistors: td and the order of every event | 26 s |

The times were taken with `signoff sim signoff/camber_copier.toml BENCH --corner tt --samples 0` on 2026-12-21, eight benches at once on eight cores. A whole `signoff run` took 6.6 minutes on eight cores and 43 CPU-minutes, the planted fault included.

## Files

| folder | contents |
|---|---|
| cells | one subcircuit per block |
| benches | ngspice decks and the shared drive and d_cosim includes |
| rtl | camber_sequencer and the structural camber_phase_delay |
| tools | figures from the transients and the loop gains, and the generator of the phase delay netlist |
| tests | pytest cases for the tools, and the planted faults |
| signoff | the configuration, the locked limits and the pending list |
| doc | the design review table and the design notes |
