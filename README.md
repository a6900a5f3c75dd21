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
                                                   ^ READY (memory well held at VDDA until READY)

   CLK, PD ──> camber_sequencer (Icarus, d_cosim) ──> step enables ──> camber_phase_delay ──> *_SW
               CODE[9:0], VALID, READY <──┘   BIT ──> bit register
```

| cell | what it holds |
|---|---|
| camber_copier | class AB memory pair (nfet_01v8 and pfet_01v8_lvt, n-well on the memory well VWELL), LVT PMOS and NMOS cascodes, one current-mirror booster per side, 1 pF memory capacitors returned to each device's own source, sample switches with half-size dummies; drawn, and simulated from its extraction |
| camber_switch | transmission gate with its two-inverter driver from VDDA |
| camber_reference | cascoded input diode on IREF, 1:1 sink and source (3,000 um2 NMOS, 1,125 um2 PMOS) in common-centroid rows, make-before-break steering to X3 or DUMP, mirror gates held at their working voltage in power-down; drawn, and simulated from its extraction |
| camber_comparator | shunt-feedback inverter on VCOP with LVT follower clamps, matched reference inverter with a dummy transfer switch closed by T1C, StrongARM latch with set-reset output |
| camber_bias | filtered booster bias from IREFN, class AB replica on a well of its own and the VCOP regulator (8 to 16 MHz), booster references VBN and VBP, the memory well VWELL (returned to VCOP, filtered from VDDA over about 10 us, held at VDDA until READY), the dump node and its power-down park to VSSA |
| camber_phase_delay | sky130_fd_sc_hd delay and logic cells that order each switch enable after every clock edge |
| camber_sequencer | step counter, bit register, CODE and VALID, READY 20 clocks after power-down release |
| camber_core | wires the leaf cells, with estimated wire capacitance on the nets between them; every transistor deck includes it |

## Results

The table is the `spec/table.md` that `signoff run signoff/camber_copier.toml` (signoff 1.6c) wrote on 2026-12-21 for the sources of this revision. Every figure comes from the schematic: no layout is extracted yet, and the real-number model is not built, so its rows are not measured. Worst is the worst value over the corners (tt, slow_cold and fast_hot) and, for the mismatch row, over 10 fixed-seed samples at each. The last five rows are the project's own: a held full-scale current against rail steps between sample and hold (rail bench), and the input pin in power-down (wake bench). A row that is missed is listed with its reason in `signoff/pending`, which CI prints. The sampled noise is an estimate from .noise, because ngspice has no periodic noise analysis.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| code error at -18 uA input against the bench Iref, typical corner | at least -6, at most 6 | -1.2796 | LSB | tt | -1.2796 | -1.2796 | met on the schematic |
| code error at -6 uA input against the bench Iref, typical corner | at least -6, at most 6 | 0.79239 | LSB | tt | 0.79239 | 0.79239 | met on the schematic |
| code error at +8 uA input against the bench Iref, typical corner | at least -6, at most 6 | 3.6308 | LSB | tt | 3.6308 | 3.6308 | met on the schematic |
| code error at +18 uA input against the bench Iref, typical corner | at least -6, at most 6 | 0.89235 | LSB | tt | 0.89235 | 0.89235 | met on the schematic |
| code error at -18 uA input against the bench Iref, no trim | at least -6, at most 6 | -3.5804 | LSB | fast_hot | -3.5804 | -0.29685 | met on the schematic |
| code error at -6 uA input against the bench Iref, no trim | at least -6, at most 6 | 1.599 | LSB | fast_hot | -0.04775 | 1.599 | met on the schematic |
| code error at +8 uA input against the bench Iref, no trim | at least -6, at most 6 | 5.5314 | LSB | fast_hot | 2.7365 | 5.5314 | met on the schematic |
| code error at +18 uA input against the bench Iref, no trim | at least -6, at most 6 | 2.8653 | LSB | fast_hot | 0.11499 | 2.8653 | met on the schematic |
| zero-input code against mid-scale (511.5), no trim | at least -3, at most 3 | 2.5 | LSB | slow_cold | -0.5 | 2.5 | met on the schematic |
| zero-input code against mid-scale (511.5), every fixed-seed mismatch sample at every corner | at least -3, at most 3 | 4.5 | LSB | tt sample 10 | -0.5 | 4.5 | missed on the schematic |
| power-down release to the ready flag | at most 3 | 2.1508 | us | tt | 2.1508 | 2.1508 | met on the schematic |
| first conversion after ready against the settled code of the same input | at least -2, at most 2 | 1 | LSB | slow_cold | -1 | 1 | met on the schematic |
| mean analog supply current while converting | at most 250 | 138.56 | uA | tt | 138.56 | 138.56 | met on the schematic |
| mean analog supply current in power-down, from a transient | at most 1 | 0.43181 | uA | fast_hot | 0.43181 | 0.43181 | met on the schematic |
| sampled noise of one copier, rms, estimated from .noise | at most 0.25 | 1.406 | LSB | fast_hot | 1.1874 | 1.406 | missed on the schematic |
| least Vds - Vdsat of every memory and cascode device at full-scale residue, sample and hold | at least 0 | 110.96 | mV | slow_cold | 110.96 | 110.96 | met on the schematic |
| phase margin of the NMOS booster loop in hold | at least 55 | 77.09 | deg | slow_cold | 77.09 | 85.12 | met on the schematic |
| phase margin of the PMOS booster loop in hold | at least 55 | 69.67 | deg | tt | 69.67 | 72.78 | met on the schematic |
| phase margin of the copier rail regulator at its lightest and heaviest load | at least 55 | 73.27 | deg | fast_hot | 73.27 | 86.51 | met on the schematic |
| phase margin of the comparator's shunt-feedback loop | at least 55 | 68.84 | deg | slow_cold | 68.84 | 85.38 | met on the schematic |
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
| held +20 uA moved by 20 uA more load on VCOP once the copier holds | at least -0.5, at most 0.5 | -0.33997 | LSB | fast_hot | -0.33997 | -0.13286 | met on the schematic |
| held -20 uA moved by 20 uA more load on VCOP once the copier holds | at least -0.5, at most 0.5 | -0.72013 | LSB | fast_hot | -0.72013 | -0.47821 | missed on the schematic |
| held +20 uA moved by a 1 mV step on VDDA once the copier holds | at least -0.25, at most 0.25 | -0.066048 | LSB | tt | -0.066048 | -0.05888 | met on the schematic |
| held -20 uA moved by a 1 mV step on VDDA once the copier holds | at least -0.25, at most 0.25 | -0.15155 | LSB | tt | -0.15155 | -0.1321 | met on the schematic |
| largest excursion of IIN beyond VSSA or VDDA in power-down at -20 and +20 uA input | at most 100 | 15.049 | mV | fast_hot | 13.694 | 15.049 | met on the schematic |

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

The Makefile passes signoff `-j` with the cores that the CPU quota grants (`tools/usable_cores.py`), so a container that reports more cores than it may use does not run its benches into their time-outs. `make bench BENCH=copier CORNER=fast_hot` runs one bench at one corner. `make figures` prints the block benches that no row reads yet (reference, comparator, phase) at every corner.

## Benches

Each deck is a plain ngspice deck in `benches/`. The converter decks feed IIN and IREF through 10 MOhm and 0.5 pF with a 0 V source into each pin, and CLK and PD through 1 kOhm with 1 ns edges. The ideal code is computed from the currents measured entering IIN and IREF.

| bench | what it runs | time at tt, one thread |
|---|---|---|
| convert | wake-up, then -18, -6, +8 and +18 uA, one conversion each, in one 18.6 us transient | 1.9 min |
| zero | wake-up, then one conversion with no current into IIN (6.6 us) | 27 s |
| wake | 1.5 us of power-down at -20 uA and then +20 uA input, release, three conversions of -7 uA | 71 s |
| copier | one copier sampling and holding ±20 uA into a sampling neighbour, a second holding copier and the reference steering on the node, settling 91 ns after the transfer, .noise in sample and hold at -20, 0 and +20 uA, saturation margins | 5 s |
| rail | a copier holding ±20 uA into a sampling neighbour while VCOP takes 20 uA more load, and while VDDA steps by 1 mV | 7 s |
| loop | loop gain of both boosters, the rail regulator (light and heavy load) and the comparator front end, each opened in hold | 4 s |
| reference | sink and source current against the bench reference from X = 0.40 to 0.85 V, compliance, power-down | 4 s |
| comparator | six decisions at ±0.5 LSB and ±22 uA, input excursion, supply current | 3 s |
| phase | the sequencer and the phase delay on kit transistors: td and the order of every event | 15 s |

The times were taken with `signoff sim -j 1 CONFIG BENCH --corner tt --samples 0` on 2026-12-21, nine benches at once on eight cores. A whole `signoff run` took 4 minutes on eight cores, the planted fault included.

## Files

| folder | contents |
|---|---|
| cells | one subcircuit per block |
| benches | ngspice decks and the shared drive and d_cosim includes |
| rtl | camber_sequencer and the structural camber_phase_delay |
| tools | figures from the transients and the loop gains, the generator of the phase delay netlist, and the count of usable cores for signoff |
| tests | pytest cases for the tools, and the planted faults |
| signoff | the configuration, the locked limits and the pending list |
| doc | the design review table and the design notes |
