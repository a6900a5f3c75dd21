Sampled noise of one copier, attempt 3: larger memory capacitors
================================================================

Row: sampled noise of one copier, rms, estimated from .noise, at most 0.25 LSB (worst of held -20, 0 and +20 uA, in sample and hold).

What changed, on top of attempts 1 and 2: each memory capacitor (a MIM square on each gate of each copier) was drawn at 24 um by 24 um, and then at 32 um by 32 um.

Figures, copier bench at each corner, in LSB:

.. list-table::
   :header-rows: 1

   * - corner
     - attempt 2
     - 24 um
     - 32 um
   * - tt
     - 1.02
     - 0.79
     - 0.67
   * - slow_cold
     - 0.86
     - 0.66
     - 0.55
   * - fast_hot
     - 1.12
     - 0.90
     - 0.78

The sampler was still 1.1 to 2.7 LSB (24 um) and 1.9 to 3.8 LSB (32 um) from its settled current 91 ns after the transfer, so these figures are for copiers that do not settle in their window. By the analysis in the design notes (Sampled noise), a quarter LSB needs at least seven times the capacitance at the same gm, a time constant near 40 ns, where the window holds 2.3 time constants.

Run: the copier bench at tt, slow_cold and fast_hot, on the circuit of attempt 2 with each capacitor size. The figures are those that the design notes recorded in commit c75504c (2026-12-22 01:02 UTC); the time of the runs was not recorded.

Outcome: not kept. The circuit kept 20 um by 20 um capacitors then (1.01, 0.79 and 1.07 LSB). It now has 19 um by 19 um fixed capacitors and a switched 23 um by 23 um capacitor on each gate, on in acquisition and bit cycles 0 and 1 only (design notes, Clock allocation and switched memory capacitance). The row stays missed at 0.81 to 1.08 LSB with the extra capacitance off (CI run of a fresh clone of 04e0a8a, 2026-12-23).
