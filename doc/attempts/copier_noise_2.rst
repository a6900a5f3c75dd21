Sampled noise of one copier, attempt 2: faster rail regulator, memory well on the rail
=======================================================================================

Row: sampled noise of one copier, rms, estimated from .noise, at most 0.25 LSB (worst of held -20, 0 and +20 uA, in sample and hold).

What changed, on top of attempt 1: the rail regulator's mirror loads went from 64 um by 8 um to 16 um by 2 um with a 24 uA tail, for a loop of 8 to 16 MHz, so that VCOP no longer rings for 150 to 200 ns after a step load (design notes, Rail ringing and the sampling copier); and the memory well's capacitor was returned to the copier rail VCOP, so that the well follows the rail (design notes, Memory well).

Figures, copier bench at each corner, in LSB:

.. list-table::
   :header-rows: 1

   * - corner
     - attempt 1
     - after
   * - tt
     - 1.07
     - 1.02
   * - slow_cold
     - 0.92
     - 0.86
   * - fast_hot
     - 1.14
     - 1.12

A .noise breakdown at fast_hot then gave the memory devices of the sampler and of the holder 27 and 13 nA, the sample switches 13 and 9 nA, the boosters 8 nA and the regulator 7 nA.

Run: the copier bench at tt, slow_cold and fast_hot, on the circuit that commit 1d9e006 (2026-12-22 00:34 UTC) holds with attempt 1's filters. The figures are those that the design notes recorded in commit c75504c (2026-12-22 01:02 UTC); the time of the run itself was not recorded.

Outcome: kept, for the settling and rail rows; the noise row stays missed.
