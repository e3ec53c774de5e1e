Design review
=============

The plan was read against the requirements before any circuit existed, by readers who had no part in it. Each finding below was worked through with numbers and fixed in the plan. Findings R1 to R9 come from the first reading, C1 to C3 from a second reading of the plan and the requirements. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A single 0.5/24 um unit is longer than every nfet_01v8 model bin (20.2 um), so no deck with the array would parse.
     - high
     - Each unit is two series 0.7/16.8 um devices, every device its own instance.
     - ``tests/gen_array.test`` (length and instance checks); every bench that holds the array.
   * - R2
     - The unit sigma was taken without the width and length factors of the kit's Vth mismatch. At the real 1.3 to 1.7 % the corner DNL fails in a few percent of seed sets.
     - medium
     - Unit sigma of 1.0 % or less from the full expression; the two-device unit gives about 0.95 %.
     - ``unit_match`` bench over mismatch samples (row ``unit_sigma``); ``trim_inl``; ``trim_temp``.
   * - R3
     - A trim fraction that is switched off floats its series stack. When it is switched on again its inner nodes charge for about 0.5 us and its gate charge kicks the gate line, so bit 0 reads high at the 500 ns decision and the cells spread past 0.25 LSB.
     - high
     - Every fraction and the 64th unit always conduct and are steered by a static switch pair between the cell and a bypass to VDD.
     - ``trim_cell`` transient (row ``trim_cell_settle``); ``trim_sequence`` (row ``trim_cell_spread``); the sequence word against the DC-search word of the same sample (row ``sequence_word``), a listed miss: at ss and ff the words differ by one code in 2 to 7 cells, because the DC search cannot see the latch's own offset.
   * - R4
     - The gate-line time constant was budgeted where gm is highest. At ff and 125 C it reaches about 0.8 us and a 3-clock gain trial keeps 4 to 5 % of its step.
     - medium
     - Time constant 0.8 us or less at every corner, ff and 125 C being the worst.
     - ``bias_loop`` prints ``gate_tau_us`` beside the phase margin at every corner (row ``gate_tau``).
   * - R5
     - At ff transistors, high resistance and 125 C the target falls 17 %, past the gain range, and an untrimmed word would come back with DONE and no flag.
     - medium
     - Geometric gain steps of 1.4 % from 0.80 to 1.23, cell 0 at code 4 during the gain search, and TRIM_ERR when a search ends at an end code.
     - ``gain_trim`` (rows ``gain_step_min`` and ``gain_step_max``); ``logic_bench`` drives the gain search and a cell search to each end code and expects TRIM_ERR (row ``logic_bench``); the block benches and one whole trim sequence were run at the crossings outside CI (design notes, Crossings of the specification's ranges).
   * - R6
     - A blank fuse word set every cell to 63 units, so the DAC lost monotonicity at each of the 15 carries.
     - medium
     - Gain bit 4 and bit 3 of each cell code are stored inverted, so all zeros decodes to mid gain and code 8.
     - ``function`` with the all-zeros and all-ones fuse words.
   * - R7
     - With the sense node at 0.75 V the preamp tail sat in triode at ss, -40 C and 1.7 V.
     - medium
     - Sense resistor of four segments against tap 12, so the sense node sits at 0.9 V.
     - ``comparator`` bench at ss (row ``comparator_resolve``); ``trim_sequence`` at ss.
   * - R8
     - The CI estimate left out the planted faults and the array configuration.
     - medium
     - The sequence transient ends at the cell measurement, only measured nodes are saved, and faults aim at short benches. The save list did not hold until 2026-12-21: the tester's ``delete all`` also deleted it, so each sequence kept every node of the macro and grew to 4.9 GB; the tester now saves its list again before the transient starts. Each planted fault is caught by the row it aims at, which signoff reruns on the faulty copy alone.
     - The whole ``signoff run`` in CI, with its wall time in the README.
   * - R9
     - TRIM released the reset at any phase of CLK, so some flops could start an edge late and DONE might never rise.
     - low
     - Reset asserted by TRIM at once and released through two flops on CLK.
     - ``logic_reset`` raises and drops TRIM at six phases of CLK in every state and forces every state at power-up (rows ``logic_reset``, ``logic_reset_done`` and ``logic_reset_normal``).
   * - C1
     - No bench applied a found word through the FUSE pins. A FUSE path that reversed the three low bits of each cell code passed every row, because the mid word and the all-zeros word decode the same and the sequence measured its cells with TRIM still high. A cell fused at code 9 would return as code 12, 3/8 LSB high.
     - high
     - ``trim_sequence`` copies TRIM_WORD to FUSE after DONE, lowers TRIM, stops the clock and only then measures the cells. ``function`` adds an asymmetric fuse word whose cell and gain fields differ from their own reversals.
     - ``trim_sequence`` (row ``trim_cell_spread``); ``function`` (rows ``fuse_cells`` and ``fuse_gain``).
   * - C2
     - The rows that the specification sets on the extracted array were planned on the hand-written netlist. A source plane 1 mV higher under the binary bits costs 0.63 LSB at every segment boundary, which no trim removes.
     - medium
     - ``trim_inl`` and ``compliance`` must instantiate the extracted array, with wire resistance, and fail when that netlist is missing.
     - Every bench that holds the array simulates its extracted netlist, and signoff fails a run whose layout cannot be extracted. The array's wire resistance is extracted outside CI by ``make wire-resistance``: at full scale and tt the source plane drops at most 1.15 uV and a unit source 19.2 uV against the 0.1 mV budget, and the units' own wiring lowers every unit alike by 0.042 %, a gain error (record ``doc/records/array_wire_tt.txt``).
   * - C3
     - With a 0.8 us gate line, the 8-step gain trial is judged 2.5 us after its change with a third of a step still missing. The gain can land one code high, and a healthy cell then needs a code below 0, so TRIM_ERR rejects a good macro.
     - medium
     - The 8-step and 4-step gain trials get 5 clocks each. The sequence takes 91 clocks against the limit of 100.
     - ``trim_sequence`` (row ``trim_clocks``); the logic bench is pending.

Review after the first circuits
-------------------------------

The landed netlists, benches, logs and logic were read again before the layout, the model and the logic's own verification were planned, together with one reading of the revised plan that looked for faults between the parts. Findings L1 to L13 are the result. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The StrongARM pair (w=4 l=0.5, about 5 mV sigma) sits behind a preamp gain of 5 to 12, so its offset refers about one trim step (0.59 mV) to the input. The DC search decides on the preamp's sign alone, so its words differ from the sequence's in 2 to 13 fields.
     - medium
     - A second gain stage ahead of the latch (gain about 75 at tt) and a w=8 l=1 latch pair with a weak tail. The latch's own offset refers 0.069 mV sigma to the input over 8 samples. The words may still differ by one code at cells that sit within about 0.1 mV of a threshold, so the row stays listed.
     - ``comparator_offset`` (rows ``comparator_latch_offset`` and ``comparator_input_offset``); ``trim_sequence`` (row ``sequence_word``, a listed miss).
   * - L2
     - The 16-sample INL rows use words from a DC model of the search, and no figure showed the INL of the word that the macro finds itself.
     - medium
     - ``trim_sequence`` applies its own word through FUSE, measures the 22 segment currents with IOUT held at 0.6 V and at 1.2 V, and prints that word's INL and DNL.
     - Project rows ``word_inl`` and ``word_dnl``, 0.5 LSB at tt, ss and ff, two samples each.
   * - L3
     - The comparator bench fed the sense node from an ideal current source and loaded the gate line with a plain capacitor, and ``bias_loop`` held the cascode drains with 0 V sources.
     - medium
     - The comparator bench runs on ``kautrim_core`` with the real cell, cascode, switch, array, tap, clock buffer and bias, and sets plus and minus 0.3 mV by stepping VREF from its measured balance. ``bias_loop`` runs on the core in normal mode, every segment steered through its switch into the regulator node (2 kOhm to 1.0 V with 10 pF).
     - ``comparator`` (row ``comparator_resolve``, ss); ``bias_loop`` (rows ``bias_stability`` and ``gate_tau``).
   * - L4
     - Normalisation clamped a code without raising TRIM_ERR (14 cells at code 5 and one at 14 give a mean of 6 and a clamped 16). States 6 and 7 hung, and with TRIM high at power-up a FINISHED state would raise DONE with a random word.
     - medium
     - A clamp raises TRIM_ERR, states 6 and 7 return to the start, and the production procedure holds TRIM low for two clocks before raising it. TRIM must also be low while VDD ramps.
     - ``tests/ctrl_states.test`` (Icarus: both clamps, the code-15 edge, both stray states); ``tests/production.test`` (``run-reset``); the logic bench and reset test are pending.
   * - L5
     - The comparator noise, estimated from .noise, was 104 to 141 uV against 100 uV.
     - low
     - The second stage lets the first stage's filter poles be slower without failing the 0.3 mV decision after a whole-cell step, because the first stage is shorted after every rising edge until the sense node has settled. The estimate is 65 uV at tt, 52 uV at ss and 85 uV at ff.
     - ``comparator`` (row ``comparator_noise``).
   * - L6
     - On a 2.0 GHz host a trim_inl run took 580 to 670 s against 245 to 265 s where it was timed, so trim_sequence passed its 25-minute limit and the whole CI took about three hours.
     - high
     - The trim sequence measures its word in 44 windows of 1 us, the benches simulate the extracted array without its shorted dummies and with joined cascode fingers, ``bias_loop`` starts from its operating point, ``gain_trim`` sweeps its codes as one DC sweep, and seven simulations run at a time so that all six trim sequences start in one wave. The cuts that were tried and dropped are in the notes on the DC search as one sweep and on the run time of the whole sign-off. On this host the whole run still passes CI's two hours, so the row stays open in the pending list. A second round traced the cost of an operating point to ngspice's HSPICE compatibility, which solves every point of a DC sweep from gmin stepping, and to a warm Newton failure that the comparator's first stage brings into the core. A third round stepped the trim search warm through one paused DC sweep, with the comparator's inputs on sources of their own set to the solved tap and sense voltages, which cut a DC run to 205 to 551 s of CPU under seven simulations at a time (549 to 1,084 s before), and stopped the sequences from saving every node. The trim sequences, whose transient is not shorter, then held the whole run: the run of 16:39 on 2026-12-21 took 129 minutes, 9 past CI's 120. A fourth round found a clock's cost at its two edges and had glibc's malloc ask for transparent huge pages; the run of 22:24 that day took 91 minutes at a host-speed figure of 9.3 s and the run of 00:01 on 2026-12-22 90 minutes at 9.2 s, within the 100 aimed at, but about 160 minutes by the same scaling at the slowest reading of this host, so the row stays open.
     - CI's wall time and each bench's time in the README, with the host-speed figure.
   * - L7
     - Each core run takes about 3 GB and a sequence about 4 GB, and one run was killed by the OOM killer.
     - medium
     - Peak memory measured in the whole CI run (3.6 GB for a DC run, 4.7 GB for a trim sequence), seven simulations at a time, and a 16 GB swap file made by ``.ci/run`` as a margin. In the run of 16:39 on 2026-12-21, with the sequences saving only their measured nodes and the DC decks without the pins' buffers, the peaks were 2.9 GB for a DC run and 3.1 GB for a trim sequence, and the swap file was not touched (23.6 GB used at the fullest sample, with a sequence of a separate check beside the first seven DC runs). In the run of 22:24, with huge pages, the peaks were 2.9 GB and 3.1 GB again and 22.4 GB used at the fullest sample.
     - README.
   * - L8
     - Magic extracts every cascode finger as a device, so 1,023 fingers of 1.68 um and a ring of dummies would add about 1,330 instances to every run that holds the array.
     - high
     - Cascode fingers of 6.72 um (four units each) with 1.68 um fingers only where a bit needs them, and dummies with every terminal on VSS.
     - Magic's extraction holds 2,634 devices against the schematic's 2,067 (258 cascode fingers and 330 dummies). The simulated netlist leaves out the shorted dummies and joins each cascode's fingers, so it holds 2,067.
   * - L9
     - ``unit_match`` read unit currents through device probes of the schematic, which the extracted netlist renames, so it would stop once the array is drawn.
     - medium
     - ``unit_match`` finds the unit stacks by their nets in whichever netlist is simulated.
     - ``unit_match`` (row ``unit_sigma``) on the extracted array.
   * - L10
     - A dummy ring on the gate plane is an extra device in LVS and would add about 32 pF to the gate line.
     - medium
     - Dummy gates, drains, sources and middle nodes on VSS, so LVS drops them as shorted dummies.
     - LVS of ``signoff/kautrim_array.toml``.
   * - L11
     - If the transistor side of the model agreement is summed from the same segment currents that the model is given, the row holds by construction.
     - medium
     - The transistor side is measured code by code at the boundaries on the whole macro, with the model's fitting word applied through FUSE, and a code more than one step from the one before is read after 3 us so that the output's slow creep after a large step does not count as a model error. A planted slip in the array (bit 5 one unit short in the generator, the netlist and the layout) moves the model's INL after its own trim to 1.02 to 1.08 LSB at tt, which the row model_inl_trim catches and model_agreement cannot.
     - ``benches/model_agree.tcl`` (row model_agreement), ``benches/model_trim.tcl`` (row model_inl_trim) and the planted fault bit5_unit_missing.
   * - L12
     - The wire loads estimated for a 64 by 16 grid of tall units described a 6 to 1 array, and no run has a gradient term, so a long array or a placement slip would pass every row.
     - medium
     - Folded units and a near-square array. The layout script's own test checks each cell's centroid and second moment about the array centre.
     - ``tests/layout_placement.test``.
   * - L13
     - At ss transistors, low resistance, -40 C and 1.7 V the segment is 7.74 kOhm against 9.39 kOhm typical, so the target rises 21 % and the gain search ended at code 31 in both samples of a DC search. At ff, high resistance, 125 C it landed at codes 6 and 7.
     - high
     - The trim mirror holds 117 + k output and 112 + (31 - k) input units, so the gain is one at code 13 and runs from 0.82 to 1.32 of it in steps of 1.52 to 1.57 %. The cell trim (-1.56 % to +1.37 %) still spans one step plus the cell spread.
     - ``gain_trim`` (rows ``gain_step_min``, ``gain_step_max``, ``gain_range_low``, ``gain_range_high``); ``gain_crossing`` (rows ``gain_crossing_low`` and ``gain_crossing_high``, 4.5 % of room or more at each crossing). At ff and 125 C the low-end room held only because the sense node leaked. With the leak mended (F4) the row misses, and it is listed in ``signoff/pending``.

Review of the open findings
---------------------------

The findings that the drawn array, the model and the crossings had left open were worked through in one round. Findings F1 to F7 are the result. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The swap file that ``.ci/run`` made in build/ put the project over 3 GB, so signoff's copies lacked its large built files and a fault aimed at one row reran the whole specification as its clean baseline. The planted faults were caught by the project's own stand-in checks instead of their rows.
     - medium
     - The swap file is made in /var/tmp. The three faults name their rows, and bit5_unit_missing leaves the unit out of the generator, the netlist and the layout, because the macro's benches simulate the extracted array and extraction refuses a layout that differs from its schematic.
     - The faults check of the whole ``signoff run`` (rows ``trim_step_high``, ``logic_bench`` and ``model_inl_trim``).
   * - F2
     - A code step pulled VCAS down by 11.7 mV, and its 1 uA diode stack recharged the 21 cascode gates over microseconds. The output overshot by 1.1 LSB at tt and settled in 1.71 us there, 3.10 us at ff and 2.36 us at the fast hot crossing with high resistance, against 2 us, while the locked row at ss passed.
     - high
     - Twelve VCAS stacks and a 40 pF MIM capacitor on the line. The step settles in 0.21 us at tt, 1.67 us at ff and 0.29 us at the crossing.
     - ``settle`` (rows ``settle_slow``, ``settle_typical`` and ``settle_fast``, and ``settle_crossing`` in the crossings' configuration); ``bias_loop`` (rows ``bias_stability`` and ``gate_tau``).
   * - F3
     - With SENSE_EN low the comparator's SR latch had no defined state. A power-up operating point left q and q_bar midway, with crowbar current in the latch and its buffer (43 uA more at code 0 from power-up at tt, 143 uA at the fast hot crossing).
     - medium
     - The q side of the latch is a three-input NOR with en_bar, so the latch rests with q low in normal mode.
     - ``power`` holds code 0 from power-up and again after full scale (row ``power_code0_state``, 1 uA at every corner); ``comparator`` and ``comparator_offset``.
   * - F4
     - At ff and 125 C the off dump-to-VDD pfet leaked into the dump and so into the sense node, 5.7 % of the cell at 1.95 V, so the trim aimed every cell and the gain high when hot.
     - medium
     - Two pfets in series with the node between them pulled to VSS in trim mode. The fix shows that the gain range is short at the fast hot crossings, where ``gain_crossing_low`` now misses at 0.82 % against 4.5 %. That row is listed with three recorded attempts on the range, which show it out of reach of a 5-bit geometric trim on this resistor.
     - ``sense_leak`` (row ``sense_leak``, 1 % at ff, 125 C, 1.7 and 1.95 V); ``gain_crossing``.
   * - F5
     - A deck with an undefined parameter left ngspice at its "Run Spice anyway?" question, and the tester waited until the bench's minutes ran out.
     - low
     - The tester declines the question and fails at once with ngspice's messages.
     - ``tests/ngspice_tester.test``.
   * - F6
     - The DC search decides on the comparator's first stage, and the sequence on the whole comparator after 500 ns, so their words can differ by a code where a cell sits within about 0.1 mV of a threshold.
     - low
     - Not mended. The row stays listed with its figures.
     - ``trim_sequence`` (row ``sequence_word``).
   * - F7
     - The whole sign-off needs about 40,000 s of CPU, so it exceeds CI's two hours on a host with two cores or a slower clock.
     - medium
     - ``.ci/run`` prints the cores, the memory and a host-speed figure and chooses the simulations at a time from them, and prints the run's CPU time and peak memory. The CPU time itself is not cut yet, and the locked rows' order starts the DC searches before the longest runs.
     - The whole ``.ci/run``, with its times in the README; ``ci_time`` in ``signoff/pending``.

Review of the decision noise, the settling tail and the run time
----------------------------------------------------------------

The comparator's noise budget, the settling at the fast corner, the main command and the CPU time of the whole sign-off were read again before the comparator and the ladder are drawn. Findings N1 to N5 and U1 are the result, and N6 came later from a trim run after a supply ramp. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The noise row read the comparator alone with the string's resistance at its inputs (84.8 uV at ff) and left out the cell under test, whose noise flows through the 37.6 kOhm sense resistor (46 against 25 nV/sqrt(Hz) at the sense node at 100 kHz, tt), and it took the stationary noise as the noise at the decision. On the whole trim-mode path, over the fraction of the settled signal at the latch input at the falling edge, the noise at the decision was 105 uV at tt, 121 uV at ss, 119 uV at ff and 225 uV at the fast hot crossing with high resistance and 1.7 V.
     - medium
     - ``benches/comparator_decision.sp`` runs one .noise of the trim-mode path (a 64-unit cell of two series 0.7/16.8 um devices a unit, each its own instance, under its cascode and switch, the dump bus, ``kautrim_ladder`` and the comparator) and divides it by the settled fraction from a transient of the same path after a whole-cell step; the row ``comparator_noise`` reads it. The first-stage pair is w=80 l=0.5 at the former area and 15 uA a side with 27 kOhm loads and 37 x 37 um capacitors, and both stages are shorted until the release of N2: 82 uV at tt, 77 uV at ss, 95 uV at ff and 78 to 98 uV at the crossings.
     - ``comparator_decision`` (row ``comparator_noise`` at tt, ss and ff; row ``comparator_noise_crossing`` in ``crossings/kautrim_crossings.toml``); ``comparator_offset`` (rows ``comparator_latch_offset`` and ``comparator_input_offset``); failure note on the comparator noise without the cell under test.
   * - N2
     - The first stage's reset ended when an RC delay of res_high_po and MIM ran out, which comes later where the resistor is high and hot, where the stage's own poles are slowest too: 383 ns after the rising edge at ff, high resistance, 125 C and 1.7 V (269 ns at tt, 339 ns at ss), so the latch input held 46 % of its settled value at the falling edge (69 % at ss).
     - high
     - The release comes from an 8.5 x 8.5 um MIM capacitor, held at VSS while CLK is low and charged by one VBN diode's current (1 uA from IREF) through a PMOS mirror, so that no VBN device's drain swings, through a long inverter, and the second stage is shorted with the first: release 112 to 143 ns after the edge and 87 to 99 % of the settled signal at the falling edge at the corners and crossings. At ss the sense node is within 0.003 mV at the release; at the fast hot crossings with high resistance it is 3 to 5 mV away, so the first decision after a whole-cell step reads up to 0.2 mV low there, a step that the trim sequence never makes.
     - ``comparator_decision`` prints ``release_ns``, ``settled_fraction_pct`` and ``step_residue_uv`` at the corners and the crossings; ``comparator`` (row ``comparator_resolve``, ss); ``trim_cell`` (row ``trim_cell_settle``); failure note on the reset release.
   * - N3
     - At ff (1.95 V, 125 C) the code 0 to 1023 step settled to 0.5 LSB in 1.669 us with an overshoot of 1.28 LSB. A switch steered to DUMP, which sat at VDD, held its common node at VDD less its gate-source voltage, so at the step every common node fell by about 0.42 V. The charge moved VCAS and the unit drains, which the extracted array couples onto VG with 3.8 pF, and VG stood 0.18 mV high for about a microsecond.
     - high
     - A low-threshold follower (w=640 l=0.5) from VDD, with its gate on VREF in normal mode and on VSS in trim mode and joined to DUMP by a switch that opens in trim mode, holds DUMP at 0.58 to 0.73 V near the level of IOUT, so both switch sides are in triode. The step settles to 0.5 LSB in 0.169, 0.159 and 0.183 us at tt, ss and ff, and to 0.1 LSB in 1.30, 1.36 and 0.75 us (whole CI run of 04:23 on 2026-12-23), and to 0.5 LSB in 0.187 us at ff_high_hot (a run before the follower's switch). The tail to 0.1 LSB at tt and ss is VCAS recovering from the 0.08 to 0.11 V that the common node still moves there, and is not mended. VREF must now be present in normal mode, though it carries no current there.
     - ``settle`` (rows ``settle_slow``, ``settle_typical``, ``settle_fast``, and ``settle_crossing`` in the crossings' configuration), which prints ``settle_tenth_us`` beside ``settle_us``; ``trim_cell`` and ``sense_leak`` for the follower in trim mode.
   * - N4
     - The DC search decided on the first stage's sign, the sequence on the whole comparator, so in the CI run of 19:24 on 2026-12-22 their words differed in up to 5 fields a sample.
     - low
     - The DC search now decides on the second stage's sign, which counts both stages' offsets. On tt sample 2, with the comparator as it was before N1 and N2 were mended, the differing fields fell from 2 to 1 in a DC search run outside signoff. The latch's own offset is still left out, because a transient of the core to measure it would cost about as much as the search, and a comparator alone in its own deck draws other mismatch than the one in the core. The row stays listed with its figures.
     - ``trim_sequence`` (row ``sequence_word``).
   * - N5
     - The whole sign-off took 24,689 to 26,118 s of CPU on eight cores, so a host with two cores would need more than CI's 120 minutes.
     - high
     - ngspice cuts the truncation tolerance to a seventh in every deck that holds XSPICE devices, and the whole-macro transients now run at the analog default again, which halves the trim sequence's timepoints with the same decisions. The trim sequence's readback and model_agree's transistor side are read on DC points of the same sample, and the power and compliance benches step up to 1 us between their edges. ``.ci/run`` prints each bench's CPU. The whole run of 04:23 on 2026-12-23 took 2,247 s and 14,149 s of CPU on eight cores, so the 10,000 s and 30 minutes aimed at are not met and ``ci_time`` stays in the pending list with its figures.
     - The whole ``.ci/run``, with its table of CPU by bench in the README; the run-time failure note, sixth round.
   * - U1
     - ``make sequence`` failed with exit 1 after a trim that had succeeded, because a pending row missed, and left the word and the fuse map only in the run folders.
     - medium
     - The job passes when every sample's own trim finished with DONE within 100 clocks, TRIM_ERR low and a fuse map written, and prints each sample's clock count, word and fuse map path. signoff draws mismatch in two samples at the least, so it runs samples 1 and 2 side by side.
     - ``tests/production.test`` (``run_result``); ``make sequence``.
   * - N6
     - A trim started two clocks after a 1 us supply ramp, on a gate line still slewing, ended with TRIM_ERR at tt.
     - high
     - TRIM stays low 25 us after VDD reaches 1.7 V.
     - ``trim_powerup`` rows; failure note on the trim after power-up.
