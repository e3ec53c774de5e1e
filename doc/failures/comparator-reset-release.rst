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

The release is now set by a ramp: an 8.5 x 8.5 um MIM capacitor, held at VSS while CLK is low, is charged from the rising edge by one VBN diode's current (1 uA, mirrored from IREF through a PMOS pair), and a long inverter turns the clamp off where the ramp crosses its threshold. No resistor is in the delay; it moves with the MIM corner (11.5 %), with VDD through the inverter's threshold, and with IREF. The second stage is shorted with the first, because with larger second-stage capacitors it held the limiting of the clock before across the release (a residue of up to 830 uV at the crossings in one trial, variant vE below). At DC the short is open at either clock level, as before, and with EN low the ramp is held at VSS.

A first version discharged the ramp, precharged to VDD, through an NMOS on VBN. Its drain swung by VDD every clock and kicked VBN through the gate-drain capacitance, and through the bias the array's gate line: on the core at ss (``comparator`` deck, each decision's tap and sense read 100 ns and 1 ns before the falling edge) the input difference drifted by 77 to 112 uV in the last 100 ns before every decision, against 0 to 7 uV with the RC release. With the NMOS on VBN isolated by an ideal buffer the drift fell to 2 uV, with the input pair back at w=20 l=2 it stayed at 84 to 130 uV. The VBN device now sinks into the PMOS diode, whose drain does not swing, and the drift is 0 to 2 uV again (16 uV after a whole-cell step, 7 uV with the RC release). The decision bench did not see this, because its VBN is a diode of its own.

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
     - 96.0 %
     - -27 uV
   * - ss
     - 141 ns
     - 0.003 mV
     - 91.1 %
     - +4 uV
   * - ff
     - 112 ns
     - 2.8 mV
     - 98.6 %
     - -17 uV
   * - ss_low_cold
     - 112 ns
     - 0.03 mV
     - 99.3 %
     - +2 uV
   * - ff_high_hot_low_supply
     - 130 ns
     - 4.8 mV
     - 88.2 %
     - -199 uV
   * - ff_high_hot
     - 143 ns
     - 3.5 mV
     - 86.8 %
     - -158 uV

At ss the sense node is within 0.003 mV at the release, and the stage never limits: the largest error at the release, 4.8 mV at the fast hot crossing with 1.7 V, is about 40 mV at the first stage's output (gain 8.1 there), where its full swing is 0.8 V, and well inside the pair's linear range at its input. The cost is the last column. The release now comes before the sense node has settled at the fast hot crossings with high resistance, where the sense node is slowest, and the stage carries the rest of the step linearly, so the first decision after a whole-cell step reads up to 0.2 mV low there (it was 6 uV with the RC release). In the trim sequence no decision follows a whole-cell step: the steering moves the dump from one cell to the next on the same edge, so the sense node steps by the difference of two cells, at most about one LSB (4.7 mV), and a trim bit steps it by 2.35 mV or less, which leave about 3 uV. On the core at ss (``comparator``, row ``comparator_resolve``: no wrong decision) the first stage's output at the +0.3 mV decision right after a whole-cell step was 2.67 mV against 3.77 to 3.94 mV at the other decisions of 0.3 mV, so about 0.1 mV of the step was left there; the decision bench gives 4 uV at ss because its gate line is an ideal source, while in the core the step also moves the gate line through the cell's unit drains and the line recovers over microseconds. With the RC release the same decisions gave 3.13 against 3.19 to 3.31 mV. A later release takes the residue down and the noise at the decision up (variant w8, released 126 to 163 ns: 100 uV of residue and 105 uV of noise at ff_high_hot), and a release taken from the PMOS threshold moved with temperature from 72 to 182 ns (variant x9). Both were dropped.

The run folder of the variants is ``/work/runs/comparator/dev`` (one table per variant, ``*.tab``).
