camber-copier datasheet
=======================

camber-copier is a 10-bit current-mode cyclic analog-to-digital converter for the column of an imaging chip on SKY130. You feed it the pixel transconductor's current, ±20 uA full scale against a 20 uA reference that you supply, and it returns a 10-bit offset-binary code every 40 clocks: 250 kS/s from a 10 MHz clock. A power-down pin turns off the converter's own analog currents (up to 0.65 uA remains at 1.98 V and 85 C), and a ready flag tells you when the converter is usable again after release.

Three class AB regulated cascode current copiers run the nonrestoring algorithm. Copier 3 samples the input, copiers 1 and 2 each copy its residue, and copier 3 then samples their sum with the reference sunk or sourced, so each bit cycle doubles the residue. Each copier's NMOS and PMOS memory devices sample from, and drive into, the same node, so no bias switches are needed. A shunt-feedback inverter with a clocked latch decides each bit from copier 1's copy.

Block diagram
-------------

.. code-block:: text

                 IN3_SW           T13_SW                T1C_SW
      IIN ──┬──────/ ─────┬─── X3 ──/ ─── X1 ────────────/ ─── CIN ──> comparator ──> BIT
            │             │      │                                          ^ STROBE
            │   IND_SW    │      │  T23_SW
            └─────/ ───┐  │      └───/ ─── X2          copiers 1, 2, 3
                       │  │
                     DUMP <── reference: source and sink, each steered to X3 or DUMP
                                      ^
      IREF ──> reference input diode ──> bias: VCOP rail, VBN, VBP, dump node

      CLK, PD ──> sequencer ──> step enables ──> phase delay ──> switch enables (*_SW)
                  CODE[9:0], VALID, READY <──┘   BIT ──> bit register

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply and ground, 1.62 to 1.98 V
   * - VDDD, VSSD
     - supply
     - logic supply and ground, at the same level as VDDA
   * - IIN
     - input
     - signal current, positive into the pin, ±20 uA full scale
   * - IREF
     - input
     - reference current, 20 uA into the pin
   * - CLK
     - input
     - 10 MHz clock
   * - PD
     - input
     - power-down, active high, asynchronous; the sequencer's only reset, so hold it high while the supplies come up
   * - CODE[9:0]
     - output
     - offset-binary code, updated at the end of each conversion
   * - VALID
     - output
     - high for one clock when CODE updates
   * - READY
     - output
     - high while the converter is usable

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Least
     - Typical
     - Greatest
   * - supply, VDDA and VDDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - temperature
     - -20 C
     - 27 C
     - 85 C
   * - reference current into IREF
     -
     - 20 uA
     -
   * - input current into IIN
     - -20 uA
     -
     - +20 uA
   * - clock frequency
     -
     - 10 MHz
     -

The ideal code is 512 (IIN/IREF + 1) rounded down, so one LSB is IREF/512 (39.06 nA at 20 uA), the centre of each code lies at 512 (IIN/IREF + 1) - 0.5, and zero input gives 511 or 512. An input beyond ±IREF clips the code at 0 or 1023, and the next conversion starts afresh. Drive IIN and IREF from sources whose shunt resistance is high: a 10 MOhm shunt at 0.9 V takes 90 nA, about 2 LSB of error at 90 % of full scale.

Conversion timing
-----------------

A conversion takes 40 clock periods. The input is acquired for 5 periods, and copier 3 holds it from the rising edge at the end of the acquisition, so IIN must be steady over the last part of that period. Ten bit cycles follow, each of three steps (the last cycle drops its third step). The steps of bit cycles 0 and 1 take two periods each and those of cycles 2 to 9 one period, because the first cycles carry most of the input-referred noise and their copiers sample with extra memory capacitance switched onto the gates.

.. list-table::
   :header-rows: 1

   * - part
     - periods
     - copiers sampling with extra capacitance
   * - acquisition
     - 5
     - copier 3
   * - bit cycles 0 and 1
     - 6 each
     - every copier
   * - bit cycles 2 to 8
     - 3 each
     - none
   * - bit cycle 9
     - 2
     - none

The comparator's latch is strobed on the falling edge in the last period of step 2, and the bit is registered on the next rising edge. CODE changes and VALID is high for one clock at the end of the conversion, on the same rising edge that starts the next acquisition.

Every rising edge starts the switch events of its step in a fixed order, td apart (1 to 3 ns): the sampling copier's switches open, the currents that must always flow (the input, the unused reference, and copier 3's held current between steps 1 and 2) make to their next node, the old transfer switches break, and the new ones make. The order is set by kit delay cells, so it follows the corner.

Wake-up
-------

Hold PD high while the supplies come up. PD is the sequencer's only reset. With PD low from power-up, READY can be high from the start while the first code is wrong. While PD is high, the sequencer is held in reset, every mirror gate is parked, VCOP is grounded and the input is tied to VSSA through its dump switch, so IIN stays within a few tens of millivolts of VSSA at full-scale input. The reference current then flows only through the input diode. PD is released through two synchronising registers, and READY rises on the 22nd rising edge of CLK after PD falls, 2.15 us after release at every corner. The first conversion starts on that edge, and its code equals that of the later ones at the same input (wake bench). The analog supply current is 196 uA while converting at 1.8 V and 27 C, and up to 0.65 uA in power-down at 1.98 V and 85 C. In power-down the comparator's latch keeps its last decision, and the current depends on it: 0.55 uA with BIT high, the decision that the wake bench leaves and the figure in the results table, and 0.65 uA with BIT low (a 3 us transient of the core in power-down at fast_hot, at -20 and then +20 uA input, with the latch started in each decision; run on a315f5f on 2026-12-24, not one of the project's benches). The plot shows the wake bench at tt: 1.5 us of power-down at full-scale input, the release, and three conversions of -7 uA. If PD rises during a conversion, READY falls at once and the cut conversion gives no VALID.

.. image:: img/wake.png

Results
-------

The table below holds every row of the specification's limits and the project's own rows, at the three sign-off corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high passives) and fast_hot (ff, 1.98 V, 85 C, low passives). Every transistor row is simulated in ngspice. Where the table says extracted, the copiers and the reference are taken from their extracted layouts and the other blocks from their netlists. Schematic copier marks the benches that open a copier's loops or read its memory devices, which use the copier's netlist (the second holding copier of the copier and rail benches is extracted), and schematic marks the comparator and phase benches, whose blocks under test are not drawn. Model rows come from the real-number model, whose coefficients are fitted at the same corner from block runs on those transistors. The sampled noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. For a mismatch row the worst of the fixed-seed samples is given. A stretch row gates nothing.

.. include:: results.rst

Linearity and spectrum
----------------------

The ramp and the sine below come from the real-number model at the corner named on each plot. The ramp runs from -1.25 to +1.25 times full scale over 40,960 conversions, about 32 per code, and the sine is a coherent record of 2,048 conversions with 107 cycles at 98 % of full scale. The model's sampled noise grows with the sampled current, from about 0.4 to 0.6 LSB rms at zero to 0.8 to 1.4 LSB at full scale per transfer, according to the kind of transfer and whether the extra memory capacitance is on, and it sets the ENOB.

.. image:: img/model_ramp.png

.. image:: img/model_spectrum.png

Layout
------

The copier and the reference are drawn. The memory devices of each copier have a dummy finger at both ends and a dummy row above and below, and the source and sink mirrors are common-centroid rows.

.. image:: img/camber_copier.png

.. image:: img/camber_reference.png

What is still open
------------------

These rows and findings are not met. Each is listed with its reason in signoff/pending, which every sign-off run prints, and the design notes hold the attempts.

- Sampled noise of one copier is 0.8 to 1.1 LSB rms at full-scale residue against 0.25 LSB (estimated from .noise), and each kind of transfer misses its 0.5 LSB budget. A lower figure needs more memory capacitance than the 86.5 ns and 186.5 ns sample windows can settle at this clock.
- The model's ENOB is 8.15 to 8.33 bits against 8.5, set by that noise.
- The zero-input code has 3 of 30 fixed-seed mismatch samples outside ±3 LSB, all at slow_cold (down to -4.5 LSB), and inputs 2.5 LSB either side of zero convert 3.99 LSB further apart than ideal at slow_cold. At tt and fast_hot the step is 0.80 and -0.23 LSB since the series sample switch, and 100 samples at tt all lie within -2.5 and +0.5 LSB.
- At some crossings of the ranges (ss at 1.62 V and 85 C, ff at 1.62 V and -20 C or 85 C, ff at 1.98 V and 85 C with high passives) the copier's settling and saturation margin, the rail's supply rejection and the comparator front end's loop gain miss rows that hold at the three sign-off corners.
- The converter decks run at ngspice's default tolerance, at which the zero code at tt reads 2 LSB higher than at reltol 1e-4 and below.
- The comparator input peaks 0.15 to 0.22 V from quiescent in the first nanoseconds after its transfer switch makes at ±22 uA. The decisions stay right.
