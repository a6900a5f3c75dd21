Sampled noise of one copier, attempt 1: bias line filters
=========================================================

Row: sampled noise of one copier, rms, estimated from .noise, at most 0.25 LSB (worst of held -20, 0 and +20 uA, in sample and hold).

What changed: about 3 pF of MOS gate on the bias lines BN and BP, and 0.8 pF in place of 0.13 pF on the booster references VBN and VBP. A .noise breakdown at fast_hot (held -20 uA) had put the bias diodes of BN and BP at the top, above the memory devices (design notes, Bias line noise).

Figures, copier bench at each corner, in LSB:

.. list-table::
   :header-rows: 1

   * - corner
     - before
     - after
   * - tt
     - 1.28
     - 1.07
   * - slow_cold
     - 1.19
     - 0.92
   * - fast_hot
     - 1.41
     - 1.14

Run: the copier bench at tt, slow_cold and fast_hot, on the circuit before attempt 2; commit 1d9e006 (2026-12-22 00:34 UTC) holds both attempts together. The figures are those that the design notes recorded in commit c75504c (2026-12-22 01:02 UTC); the time of the run itself was not recorded.

Outcome: kept; the row stays missed.
