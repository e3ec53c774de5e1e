Comparator reset release on a resistor
======================================

The first stage of the comparator is shorted from each rising edge of CLK until the sense node has settled from the step that the edge brought, so that the stage does not carry its limiting to the falling edge. The short was released by an RC delay of a res_high_po resistor and a MIM capacitor (``xdelayres``, ``xdelaycap``), chosen because it was thought to track the stage's own load. It tracks it the wrong way: where the resistor is high and hot, the stage's filter poles are slowest and the release comes latest, so the least time is left to the poles exactly where they need the most.

Cause
-----

``benches/comparator_decision.sp`` (new) runs the trim-mode path: a 64-unit cell as in ``kautrim_array`` under its cascode and its ``kautrim_switch``, the dump bus, ``kautrim_ladder`` and the comparator. The cell leaves the sense resistor for one clock and returns on the rising edge at 1 us, and the latch input is read 1 ns before the falling edge at 1.5 us for plus and minus 1 mV at the tap, against the operating point's settled value. With the RC release (runs of 01:53 on 2026-12-23 with the same header of kit corner files that ``signoff sim`` writes, 4 to 5 s of CPU each):

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Release after the rising edge
     - Settled fraction at the falling edge
   * - tt
     - 271 ns
     - 90.0 %
   * - ss
     - 339 ns
     - 69.2 %
   * - ff
     - 224 ns
     - 97.5 %
   * - ss_low_cold
     - 206 ns
     - 98.8 %
   * - ff_high_hot_low_supply
     - 383 ns
     - 46.2 %
   * - ff_high_hot
     - 376 ns
     - 48.9 %

The sense node had settled long before those releases: 1 mV from its final value 75 ns after the edge at ss_low_cold, 101 ns at ss and 176 to 180 ns at the fast hot crossings with high resistance, and 0.1 mV at 89, 121 and 245 to 254 ns.

Fix
---

The release is now set by a ramp: a 7 x 7 um MIM capacitor, precharged to VDD while CLK is low, is discharged from the rising edge by one VBN diode's current (1 uA, mirrored from IREF), and a long inverter turns the clamp off where the ramp crosses its threshold. No resistor is in the delay; it moves with the MIM corner (11.5 %), with VDD through the inverter's threshold, and with IREF. The second stage is shorted with the first, because with larger second-stage capacitors it held the limiting of the clock before across the release (a residue of up to 830 uV at the crossings in one trial, variant vE below). At DC the short is open at either clock level, as before.

With the final comparator (``spice/kautrim_comparator.spice``; ``signoff sim signoff/kautrim.toml comparator_decision --corner tt,ss,ff`` and ``signoff sim crossings/kautrim_crossings.toml comparator_decision``):

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Release
     - Sense node from its final value at the release
     - Settled fraction at the falling edge
     - What is left of a whole-cell step at the decision, input-referred
   * - tt
     - 122 ns
     - 2.1 mV
     - 95.8 %
     - -27 uV
   * - ss
     - 143 ns
     - 0.03 mV
     - 90.8 %
     - +5 uV
   * - ff
     - 111 ns
     - 3.0 mV
     - 98.3 %
     - -16 uV
   * - ss_low_cold
     - 111 ns
     - 0.01 mV
     - 99.2 %
     - +3 uV
   * - ff_high_hot_low_supply
     - 127 ns
     - 5.3 mV
     - 88.0 %
     - -218 uV
   * - ff_high_hot
     - 144 ns
     - 3.5 mV
     - 86.2 %
     - -161 uV

At ss the sense node is within 0.03 mV at the release, and the stage never limits: the largest error at the release, 5.3 mV at the fast hot crossing with 1.7 V, is about 43 mV at the first stage's output (gain 8.1 there), where its full swing is 0.8 V, and well inside the pair's linear range at its input. The cost is the last column. The release now comes before the sense node has settled at the fast hot crossings with high resistance, where the sense node is slowest, and the stage carries the rest of the step linearly, so the first decision after a whole-cell step reads up to 0.22 mV low there (it was 6 uV with the RC release). In the trim sequence no decision follows a whole-cell step: the steering moves the dump from one cell to the next on the same edge, so the sense node steps by the difference of two cells, at most about one LSB (4.7 mV), and a trim bit steps it by 2.35 mV or less, which leave about 3 uV. A later release takes the residue down and the noise at the decision up (release 7.5 x 7.5 um, variant w8: 100 uV of residue and 105 uV of noise at ff_high_hot), and a release taken from the PMOS threshold moved with temperature from 72 to 182 ns (variant x9). Both were dropped.

The run folder of the variants is ``/work/runs/comparator/dev`` (one table per variant, ``*.tab``).
