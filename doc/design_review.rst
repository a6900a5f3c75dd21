Design review
=============

The plan was reviewed before circuit work by working concrete cases through it: headroom, range, stability and start-up at the worst corner, the sequencer's order of events, and the CPU time of the longest run. Every finding below was fixed in the plan before the first circuit. The last column names the bench that shows the fix. A bench that runs at one corner only so far says so.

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
     - Four events at each clock edge, td apart, from kit delay cells.
     - phase bench (order at every corner), convert and wake benches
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
     - comparator bench (decisions at 0.5 LSB), phase bench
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
     - Found in the zero bench: a zero input leaves every residue near full scale, so the zero code is set by full-scale copies, which have about 20 mV of PMOS headroom at fast_hot.
     - blocks zero_code
     - Open. The attempts are in the design notes.
     - zero bench, copier bench margin at fast_hot
