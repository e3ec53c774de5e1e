Sense-node leak at ff and 125 C
===============================

In trim mode the cell under test sinks its current from the sense node through the dump bus, and the comparator judges the drop over the sense resistor. At ff and 125 C the sense resistor carried less than the cell, so the trim aimed every cell and the gain high by the same amount and the trimmed full scale came out high when hot.

The ``sense_leak`` bench holds the analog core in trim mode (cell 0 on the dump at code 8, gain 16, every other cell and bit into IOUT at 0.9 V) and reads each branch on the dump and sense nodes at one operating point. The kit's fets report their current in their own orientation, so the bench prints magnitudes. With the single dump-to-VDD pfet (w=20 l=0.15) the branches were as follows, at ff with low resistance and 125 C (``signoff sim signoff/kautrim.toml sense_leak --corner ff``, run of 17:26 UTC on 2026-12-22).

======================================  ==========  ==========
Branch                                  1.7 V       1.95 V
======================================  ==========  ==========
cell 0, dump side of its switch         8,327.9 nA  8,376.0 nA
cell 0, IOUT side of its switch         0.00 nA     0.00 nA
sense resistor                          8,038.2 nA  7,897.7 nA
dump-to-VDD pfet, channel               289.8 nA    478.5 nA
dump-to-VDD pfet, drain junction        0.15 nA     0.15 nA
dump side of the 20 off switches        0.00 nA     0.00 nA
sense resistor against the cell         3.48 %      5.71 %
======================================  ==========  ==========

The cell's current less the sense resistor's is the pfet's channel current to within 0.2 nA, so the off pfet was the whole leak. Its gate sits at VDD in trim mode, and at 125 C a w=20 l=0.15 device with 1 V across it leaks a few tenths of a microamp from VDD into the dump. The off switches leak nothing that matters, because each one's gate sits about 0.9 V below both its terminals.

Fix
---

The single pfet is replaced by two of w=40 l=0.15 in series, whose resistance in normal mode equals the old one's, and a w=0.42 nfet pulls the node between them to VSS in trim mode. The lower pfet then has its gate about 1 V above both its terminals and carries no measurable current. The upper pfet's leak goes to VSS and adds to the supply current in trim mode only (3.7 uA at 1.7 V and 6.3 uA at 1.95 V, ff, 125 C, because the whole supply now lies across it).

The drop from VDD to DUMP at 128 uA was compared on the ladder alone with both versions side by side (ngspice on the kit's combined models, 17:19 UTC). It is 21.0 mV at tt, 24.4 mV at ss and -40 C, 18.3 mV at ff and 125 C, and 24.9 mV at ss and 125 C, the same within 0.1 mV for both, so the dumped cells' cascodes keep their headroom. Note that this drop is about 21 mV at tt, not the 15 mV once given for it.

Figures after the fix
---------------------

The runs were made with ``signoff sim signoff/kautrim.toml`` on the extracted array, with no mismatch sample, on 2026-12-22 at a host-speed figure of 8.5 s: sense_leak at ff (17:32 UTC) and at tt (17:28), trim_cell at all three corners (17:20), gain_crossing (17:20), compliance at ss (17:22) and power at tt (17:27).

==========================================  ========  ========  ========  ==============
Figure                                      tt        ss        ff        Limit
==========================================  ========  ========  ========  ==============
sense resistor against the cell, 1.7 V, %   0.0002              0.0003    1 or less (ff)
sense resistor against the cell, 1.95 V, %  0.0002              0.0003    1 or less (ff)
trim settling error at 400 ns, LSB          0.0143    0.0074    0.0304    0.0625 or less
trim code step, smallest, eighths           0.917     0.812     0.983     0.75 or more
trim code step, largest, eighths            1.036     1.045     1.034     1.25 or less
full-scale shift 0.6 to 1.2 V, nA                     1.8                 62.5 or less
supply power, full scale, mW                0.0646                        0.2 or less
supply power, code 0, mW                    0.303
==========================================  ========  ========  ========  ==============

The gain_crossing bench gives 0.82 % of room below the target (limit 4.5 % or more) and 5.22 % above (limit 4.5 % or more), so the row gain_crossing_low now misses.

Gain range
----------

With the leak gone the sense node reads the cell's own current, and the row gain_crossing_low misses. The fast hot crossings with high resistance need code 0.88 (1.7 V) and 0.53 (1.95 V), and code 0 leaves 1.36 % and 0.82 % of room below the target. The slow cold crossing with low resistance needs code 27.65 and leaves 5.22 % above. Between those two ends the needed gain spans a ratio of 1.509, which is the segment's own 1.479 (7.74 to 11.45 kOhm) and about 2 % more because the unit current at mid gain does not track the bias equally at the two ends. Both margins of 4.5 % ask for a range of 1.509 times 1.045 squared, or 1.648, while 31 steps of at most 1.6 % give 1.636 and the present steps of about 1.55 % give 1.61. Moving the ratio-one code alone would leave about 3 % at each end.

The range therefore needs two moves in ``kautrim_bias``, and neither limit may be eased:

- the unit current at ss, -40 C and 1.7 V must come up by about 2 % against ff and 125 C, so the needed span falls toward the segment's own 1.479 (the output of the PMOS mirror that feeds the reference lacks headroom there, see the note on the gain range at the crossings)
- the steps must average at least 1.56 % with none above 1.6 %, and ratio one must move about 1.4 codes up from code 13 so that both ends keep equal room

With both, the span needed is about 1.615, against 1.616 to 1.626 from steps of 1.56 to 1.58 %, so the margin at each end is close to 4.5 % and must be checked at the crossings.
