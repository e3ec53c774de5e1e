Comparator noise without the cell under test
============================================

The row ``comparator_noise`` read ``comparator_offset.noise_uv_rms``: a .noise run of the comparator alone with its inputs on three and four string segments, divided by the gain at 1 kHz. It passed at 84.8 uV at ff against 100 uV. It left out the cell under test, whose current noise flows through the 37.6 kOhm sense resistor, and it took the stationary noise as the noise at the decision, although the first stage is shorted after every rising edge and the latch input has not reached its settled value at the falling edge.

Cause
-----

A .noise run of one 64-unit cell under a cascode and the four sense segments gave 46 nV/sqrt(Hz) at the sense node at 100 kHz (tt, 27 C) against 25 nV/sqrt(Hz) from the resistor alone. The new bench ``benches/comparator_decision.sp`` holds the whole trim-mode path in one .noise run: 64 units of two series 0.7/16.8 um nfet_01v8, each its own instance, under the MSB cascode of ``kautrim_array`` (w=107.52 l=4 nf=16) and its ``kautrim_switch``, the dump bus (0.4 pF and the other 20 switches' drains), ``kautrim_ladder`` with its 16-segment string and four-segment sense resistor, and the comparator. The gate line is an ideal source set by a DC search so that the cell balances the string, as the gain trim does, and VCAS comes from one stack of ``kautrim_bias``. The noise of VG and of VREF is left out. The run is done without KLU, which breaks .noise. The stationary noise at the latch input, referred to the input by the gain at 1 kHz, is divided by the fraction of the settled signal that the latch input holds at the falling edge after a whole-cell step (transient of the same path, plus and minus 1 mV at the tap; see the note on the reset release).

On the comparator as it was (runs of 01:53 on 2026-12-23 with the header of kit corner files that ``signoff sim`` writes):

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Comparator alone (old row)
     - Stationary, whole path
     - Settled fraction
     - At the decision
   * - tt
     - 64.8 uV
     - 94.6 uV
     - 90.0 %
     - 105.1 uV
   * - ss
     - 52.4 uV
     - 83.5 uV
     - 69.2 %
     - 120.8 uV
   * - ff
     - 84.8 uV
     - 115.7 uV
     - 97.5 %
     - 118.7 uV
   * - ss_low_cold
     -
     - 92.5 uV
     - 98.8 %
     - 93.6 uV
   * - ff_high_hot_low_supply
     -
     - 103.7 uV
     - 46.2 %
     - 224.6 uV
   * - ff_high_hot
     -
     - 103.5 uV
     - 48.9 %
     - 211.5 uV

At ff the 115.7 uV split into the cell's units 76.2 uV, the comparator's input pair 57.8 uV (51 uV of it thermal, 27 uV flicker), the sense resistor 41.6 uV, the string 38.0 uV, the cell's cascode 24.9 uV, and the two stages' loads and second pair about 21 uV together. The cell, the resistors and the cascode alone make 98 uV in that band, so the band had to narrow and the comparator's own part had to shrink.

Attempts
--------

All with a ramp release as in the note on the reset release (attempts 1 to 3 with its first version, which discharged the ramp through a device on VBN); figures at the decision for tt, ss, ff, ss_low_cold, ff_high_hot_low_supply and ff_high_hot.

1. Release alone mended (ramp 9 x 9 um, released 172 to 227 ns): 98.7, 92.9, 117.6, 93.3, 117.2 and 121.5 uV. The band was unchanged, so ff stayed where it was.
2. First stage at twice the current with half the load, first-stage capacitors 30 x 30 um and second-stage 20 x 20 um, released 141 to 183 ns (variant vC): 87.0, 82.8, 101.2, 81.0, 105.1 and 108.5 uV, with up to 194 uV of the whole-cell step left at the decision at the crossings, because the second stage still held the clock before's limiting across the release. Twice the current alone lowered the pair's part from 57.8 to 51.1 uV at ff.
3. Second stage shorted with the first and the release at 7 x 7 um (111 to 143 ns, variant w3): 85.4, 79.6, 100.3, 80.5, 100.9 and 102.6 uV.
4. (final) The input pair at the same area, w=80 l=0.5 in place of w=20 l=2, which puts it deeper into weak inversion and raises its gm at the same input capacitance and flicker area, and the first stage at 15 uA a side (tail w=60 from VBN, loads of 27 kOhm, w=1 l=82, filter capacitors 37 x 37 um), second stage's pair and loads as before with 20 x 20 um capacitors (16 x 16 um before), the ramp charged through a PMOS mirror (8.5 x 8.5 um, released 112 to 143 ns): 82.2, 77.5, 95.0, 77.8, 97.3 and 98.5 uV. The pair's part at ff is 34.1 uV of 93.6 uV stationary.

Also tried and dropped: the input pair at twice the area (w=40 l=2, variant w5), which met 98.5 uV everywhere but slowed the sense node, so it was 0.6 mV from its final value at the release at ss and the whole-cell step left 487 uV at the decision at the fast hot crossing.

The margin at ff_high_hot is 1.5 %. The next steps, if the margin has to grow: two decisions on the last bit of each cell in the logic (the noise of a mean of two is 0.71 times), or a sense node with less capacitance (the dump bus's 0.4 pF), which would let the release come earlier.

The row ``comparator_noise`` now reads ``comparator_decision.decision_noise_uv_rms`` at tt, ss and ff, and the crossings' configuration has the same figure as ``comparator_noise_crossing``. ``comparator_offset`` still prints the comparator-alone figure ``noise_uv_rms`` (now 51.0, 43.2 and 63.5 uV), which no row reads.
