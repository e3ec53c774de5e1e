Crossings of the specification's ranges
=======================================

The three signed-off corners pair slow transistors with high resistance and fast transistors with low resistance. The ranges also allow the opposite pairings, and these are the crossings where the trim has least room: the string's segment, which sets the target cell current, is smallest at low resistance and largest at high resistance, while the units run slow or fast. ``make crossings`` runs each block's shortest bench at three of them with ``crossings/kautrim_crossings.toml``, outside CI, and then the whole trim sequence at one of them.

=========================  =======  =====  ======  ==============
Crossing                   Devices  VDD    Temp.   Resistors and
                                                   capacitors
=========================  =======  =====  ======  ==============
ss_low_cold                ss       1.7 V  -40 C   low
ff_high_hot_low_supply     ff       1.7 V  125 C   high
ff_high_hot                ff       1.95 V 125 C   high
=========================  =======  =====  ======  ==============

The gain range at the same crossings is held in CI by the rows ``gain_crossing_low`` and ``gain_crossing_high`` (bench ``gain_crossing``), with three sigma of the mirror spread; the results below do not repeat it.

Block benches
-------------

Run: ``signoff sim crossings/kautrim_crossings.toml unit_match trim_cell compliance settle gain_trim bias_loop comparator_offset -j 7``, 2026-12-21, 08:57 to 09:02 UTC, on the tree of commit d820a19, on a host whose host-speed figure read 16.2 s that morning. Nominal devices (no mismatch sample), and the schematic array, because the crossing configuration has no layout key. Limits are those of the rows that the same benches feed in ``signoff/kautrim.toml``; the specification applies some of them at one corner only, which the last column says.

=====================================  ============  ============  ============  ======================
Figure                                 ss_low_cold   ff_high_hot   ff_high_hot   Limit
                                                     _low_supply
=====================================  ============  ============  ============  ======================
unit current, nA                       127.9         130.1         130.9
trim code step, smallest, eighths      0.808         0.992         0.997         0.75 or more
trim code step, largest, eighths       1.045         1.036         1.048         1.25 or less
trim settling error at 400 ns, LSB     0.0069        0.0261        0.0269        0.0625 or less
full-scale shift 0.6 to 1.2 V, nA      3.2           11.0          14.7          62.5 (ss only)
settling 0 to 1023, us                 0.164         1.297         **2.358**     2.0 (ss only)
gain at code 0 against code 16         0.784         0.783         0.783         0.805 or less
gain at code 31 against code 16        1.255         1.259         1.260         1.25 or more
gain step, smallest and largest, %     1.52, 1.55    1.53, 1.56    1.54, 1.57    1.2 to 1.6
bias loop phase margin, deg            70.0          72.4          72.0          60 or more
gate-line time constant, us            0.140         0.181         0.179         0.8 or less
bias_loop supply current, uA           40.3          42.8          **190.0**
comparator gain to the latch, 1 kHz    79.4          63.9          65.8
comparator noise estimate, uV rms      59.6          72.4          72.4          100 or less
=====================================  ============  ============  ============  ======================

Two figures stand out.

- **Settling at ff_high_hot, 2.36 us.** The step from code 0 to 1023 reaches the final current quickly, overshoots it by about 1.2 LSB at 1 us, and then creeps back with a time constant of about 1.4 us (read from the output current of a rerun of the same deck: 0.69 LSB at 0.5 us, 1.20 at 1 us, 0.52 at 2.3 us, 0.13 at 4 us). The specification sets the settling limit at the slow corner, where the same bench gives 0.16 us, so no row fails, but a user at a hot, fast, high-resistance part would see the slow tail. The creeping tail points to a bias line that the step disturbs and that recovers slowly, most likely the cascode gate line, whose diode carries 1 uA against the gates of 21 wide cascodes; this was not confirmed at the time. A probe of the settle bench later confirmed it (failure note on the cascode bias and the code step), and VCAS now comes from twelve stacks with 40 pF on the line. The crossings' configuration holds a settling row at this crossing, and the same bench then gave 0.292 us with an overshoot of 0.35 LSB (``signoff sim crossings/kautrim_crossings.toml settle --corner ff_high_hot``, 2026-12-22, 18:04 UTC).
- **bias_loop supply current at ff_high_hot, 190 uA.** In normal mode the strongarm latch is reset, so the SR latch behind it only holds, and the nominal operating point leaves it metastable: q and q_bar were both at 1.008 V, still there after 3 us of transient, with the supply at 191.6 uA. The extra 150 uA is most likely crowbar current in the SR latch and the output buffer it drives; it was not measured device by device. Silicon noise would settle it at once, so this is a fault of the simulation state rather than of the supply budget, but it shows that the SR latch has no defined state while SENSE_EN is low. It was listed in signoff/pending as ``comparator_sr_state``. The SR latch is now reset from en_bar while SENSE_EN is low, and the same deck's operating point at this crossing then gave q at 0 V, q_bar at 1.95 V and a supply current of 46.9 uA (``signoff sim crossings/kautrim_crossings.toml bias_loop --corner ff_high_hot``, 2026-12-22, 17:50 UTC).

The comparator offsets at these crossings are zero because the runs carry no mismatch; its offset rows are judged over mismatch samples at tt in CI.

Trim sequence
-------------

The whole sequence ran once at ff_high_hot, the crossing where a block missed a limit (settling) and where the gain range has least room below the target in CI's ``gain_crossing`` rows: ``signoff sim crossings/kautrim_crossings.toml trim_sequence --corner ff_high_hot``, nominal devices, schematic array, started 2026-12-21 at 09:12 UTC.

It passed every figure of the sequence's rows (run ended at 10:15 UTC; its transient used 51 minutes of CPU and its DC search about 10 more, with the whole sign-off started beside it at 10:00):

=================================================  ============  ==================
Figure                                             Result        Limit
=================================================  ============  ==================
clocks from TRIM to DONE                           90            100 or less
cell spread through FUSE, LSB                      0.0126        0.25 or less
INL of the word through FUSE, LSB                  0.0248        0.5 or less
DNL of the word through FUSE, LSB                  0.0130        0.5 or less
fields differing from the DC search                0             0
=================================================  ============  ==================

The gain search ended at code 5 of 0 to 31 (ratio one is code 13), every cell at code 8, with TRIM_ERR low, and the cells came out at 7.079 to 7.080 uA through the FUSE pins. With no mismatch every cell sits at code 8, so this run shows that the sequence and the gain range work at the crossing, not the spread of the trim there; the cell codes under mismatch at the crossings are left to the model's long records. The sense-node leak listed as sense_leak in signoff/pending, which moves the target the trim aims at, was measured at ff and 125 C with low resistance; it was not measured at this crossing.

Decision noise at the crossings
-------------------------------

The comparator's noise at the decision (bench ``comparator_decision``, one .noise run of the trim-mode path with the gate line and VREF noiseless, over the fraction of the settled signal that the latch input holds at the falling edge after a whole-cell step) is a row at the crossings too, ``comparator_noise_crossing``. Run: ``signoff sim crossings/kautrim_crossings.toml comparator_decision -j 3``, 2026-12-23 at 04:22 UTC, on the tree of commit f00f8e7, nominal devices, 40 s of wall time for the three runs.

=====================================  ============  ============  ============  ======================
Figure                                 ss_low_cold   ff_high_hot   ff_high_hot   Limit
                                                     _low_supply
=====================================  ============  ============  ============  ======================
reset released after the rising edge   111.8 ns      129.8 ns      142.9 ns
sense node off its final value there   0.036 mV      4.47 mV       3.25 mV
fraction settled at the falling edge   99.25 %       88.18 %       86.81 %
noise at the decision, uV rms          77.7          97.3          98.5          100 or less
=====================================  ============  ============  ============  ======================

The fast hot crossings with high resistance hold the least margin, 1.5 uV. There the sense node is still 3 to 5 mV from its final value when the reset releases, which the first stage carries without limiting, and the first decision after a whole-cell step reads 0.14 to 0.18 mV low (``step_residue_uv``), a step that the trim sequence never makes before a decision.
