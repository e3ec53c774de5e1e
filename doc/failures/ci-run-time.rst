Run time of the whole sign-off on a slow host
=============================================

On the host that timed this work (2.0 GHz, host-speed figure 10.5 to 13.2 s) one operating point of the whole analog core takes about 300 Newton iterations and 8.5 s, because the DC decks start from gmin stepping, and a trim search needs 65 of them. A trim_inl or trim_temp run therefore takes 9 to 11 minutes of CPU and a trim_sequence run about 45, and the 32 DC runs and 6 sequences alone hold most of CI's two hours.

Each of the following was tried on the DC deck of mismatch sample 1 at tt and dropped:

=====================================================  ============================================
Attempt                                                Result
=====================================================  ============================================
every search state as one ``.dc`` sweep                each point solved from scratch in hsa mode
device bypass                                          0.07 % error in the segment currents
``ngbehavior=a`` set after the deck is read            no change, points still solved from scratch
direct Newton without ``noopiter``                     400 iterations (100 failed, then gmin)
``gminfactor=100``                                     207 iterations against 176 (landed comparator)
``gminsteps`` 4 and 8 (stepped gmin)                   failed, then source stepping failed
source stepping alone                                  failed, then a transient operating point
``.nodeset`` of 170 analog nodes from a first point    60 iterations, but 45 s a point with KLU
                                                       and 89 s without it
``esave none`` on the whole-macro transients           ngspice faults on it in the interactive session
=====================================================  ============================================

The second gain stage of the repaired comparator raised an operating point of the core from about 177 to 300 iterations (6.5 s to 8.5 s a point under the same load), which was measured by putting the landed comparator back into the same deck.

signoff starts the runs of a configuration in the order of its rows, the locked file's first, so the 32 DC runs go out before the six trim sequences, whatever the bench order. With five simulations at a time the sixth sequence would start only when the first ended, so the macro's configuration runs seven at a time: the six sequences start in one wave and the seventh slot takes the short benches meanwhile. Seven runs of the core peak near 24 GB, and ``.ci/run`` adds an 8 GB swap file as a margin against the OOM killer.

Second round of attempts
------------------------

Each of the following was run on this host (host-speed figure 16.2 s at the start of that session) on the DC deck of tt mismatch sample 1, or on the first 18 clocks of the trim sequence at tt, outside signoff. None of them went into a bench.

- Clock held high in the DC deck, so that the latch is reset: 299 and 301 iterations a point, no change.
- One ``.nodeset`` for each of the 1,875 circuit nodes, taken from a first point: 9 iterations, but 17 s for them (40 s with a second run beside it), and a one-LSB change of the cell under test still failed and took 403 iterations.
- Parse with ``ngbehavior=hsa``, then source a one-resistor deck with no behaviour set and return with ``setcirc``: under HSPICE compatibility ngspice runs its whole operating-point ladder at every point of a ``.dc`` sweep, and after the switch the points warm-start again. On the core without the comparator a warm point took about 10 iterations against 107 for a cold one, and operating points came out identical to the last printed digit.
- The same with the comparator in the core: the warm Newton step fails at every point, even for 0.5 mV on the output, and ngspice falls back to gmin stepping, about 300 iterations a point. An ``itl2`` of 1,000 did not converge either.
- The comparator cut down step by step: the failure stays with the first stage alone, with ideal resistor loads, with ideal pair gates, and with a lone pair on a MOS tail whose gates are all ideal sources and which shares no node with the core but the supply and ground. It goes with an ideal current tail, and the same lone pair converges warm in 3 iterations a point in a deck of its own. With the lone pair in the core, the iteration counts were identical to the last one whether its devices were 20 or 2 um wide and with or without junction areas, so the failure does not come from those devices; it may come from the conditioning of the whole system, which was not examined. The cause was not found.
- Sparse 1.3 in place of KLU, ``rshunt=1e12``, ``abstol=1e-10`` or ``reltol=1e-4`` on the failing deck: no change.
- Trim sequence, first 18 clocks: 4,068 timepoints of which 942 rejected, 17,051 Newton iterations, 28 s a clock with four runs at a time, 70 % of it in device loads. An ``itl4`` of 5 or 30 gave the same counts, so the rejected points are truncation-error rejections, not failed Newton steps. ``method=gear`` and a 100 ns ``tstep`` were slower; ``bypass=1`` was 17 % faster and is not used, for the reason above.

So a trim sequence spends about 42 minutes of CPU in its 90 clocks here and an operating point of the core about 300 iterations, and the whole sign-off still needs about twice CI's two hours on eight cores. The way out that these runs point to is a warm-started DC sweep of the search states (the switch of behaviour above), once the Newton failure that the comparator's first stage brings into the core is understood. It stays listed in signoff/pending under ci_time.

Third round: the warm-started search
------------------------------------

Each of the following was run on this host on 2026-12-21 (host-speed figure 11.2 s at the start of that session) on the DC deck of tt mismatch sample 1, outside signoff, unless a bench is named.

- The comparator's parts removed one group at a time (the SR latch and output buffer, then the latch, then the second stage, then the clock and clamp logic): the warm step still failed at every small step of the output, down to the first stage's pair with its loads and a MOS tail on vbn. With the comparator's enable low (the deck's default state) the same sweep warm-started in about 10 iterations a point, so the failure needs the first stage to conduct.
- With the pair's gates on two ideal sources at 0.9 and 0.9005 V in place of tap and sense, the warm steps converged; with the gates on tap and sense through unity-gain controlled sources they failed again; Sparse in place of KLU, ``gmin=1e-15``, ``vntol=1e-4``, ``pivrel=0.1``, ``itl2=400`` and ``reltol=1e-2`` changed nothing. The same pair on a resistor string of its own, in a deck of its own, converged warm. So the failure comes when the first stage's gates sit on nodes that the Newton step solves, and its cause inside ngspice is still not known.
- A point that follows the last one without being its own analysis: ngspice's ``stop after N`` pauses a running ``.dc`` sweep and ``resume`` continues it, and between the two ``alter`` sets the sources for the next state. Each resumed point starts from the last one.

What went into the benches: the DC decks drive the core's digital pins from sources of their own, without the kit buffers that stood for the logic's drive (in DC a logic output sits at its rail), they give the comparator's inputs two sources of their own, which the search sets to the tap and sense voltages just solved before it reads the first stage again, and every search state and segment current is a resumed point of one long sweep of a dummy source, parsed under HSPICE compatibility and solved without it. In DC the comparator draws no current from tap and sense (its inputs are gates, and the kit's fet models carry no gate current), so the operating point is the same; between the two points tap and sense moved by up to about a microvolt, the rounding of Newton's stop, and the search fails if they move by more than 20 uV (3 % of the sense-node step of one trim code). A trim_inl run of tt samples 1 and 2 (``signoff sim --schematic``) gave the same gain and cell codes in both samples as the old search, and the same INL after trim (0.1806 and 0.2184 LSB) and DNL (0.1312 and 0.1792 LSB); INL before trim came out 0.1537 and 0.1935 LSB against 0.1537 and 0.1940, a difference of 60 pA in the segment currents, within the stop of Newton's iterations. The two runs side by side took 4.7 minutes against 13.7. A trim_temp run of ss samples 1 and 2 at -40 C, which searches at 27 C and measures after a change of temperature, gave the same words and the same figures as the old search (INL after trim 0.1610 and 0.1951 LSB, DNL 0.1572 and 0.2648 LSB), in 7.8 minutes against 15.7 with six or seven simulations on the host.

About one state in six still fails its warm step and falls back to gmin stepping, mostly states in which a trim bit or a steering bit switches, and those fallbacks held about two thirds of the Newton iterations of a search. On the search of tt sample 1: 306 s with the kit buffers on the pins and the default ``itl2`` of 50, 260 s with an ``itl2`` of 200, and 222 s with the buffers taken out as well. An ``itl2`` of 500 was slower, because a point that still fails spends the whole limit before gmin stepping. Moving the changed pins in two or four steps of a ramp was slower too (282 s with four): the ramps' own points cost more than the fallbacks they saved, and some of them fell back as well.

The same session found why a trim sequence grew to 4.9 GB: ``delete all``, with which the tester clears its stop condition before each step, also deletes the vectors saved with ``save``, so the transient kept every node of the macro. The tester now keeps its own list of saved vectors and saves them again before the transient starts; a sequence run then stayed at 3.1 GB through its first ten clocks, at about 22 s a clock with three runs beside it.

The whole CI run of 16:39 on 2026-12-21 (commit e0ab34a, fresh clone, empty HOME, host-speed 11.4 s just before it) had its 32 DC runs done by 17:12, at 205 to 551 s of CPU each, and its six trim sequences started between 17:11 and 17:13. Those then ran at about 40 to 90 s a clock, read from the stop times the benches set (a trim sequence run beside two or three other simulations had run at about 28 s of CPU a clock the same afternoon): seven core simulations at a time contend for memory, each holding the kit's models once for every device instance. They ended by about 18:45, at 4,313 to 5,045 s of CPU each (their DC searches included), the spec check after 7,411 s, and the planted fault, now the trim cell's own weighting check, in 212 s more. So the run took 7,750 s by its own count (129 minutes, 9 past CI's 120), and the sequences' transient is now what holds CI past its two hours.

What these runs point to next, not yet tried: measuring the word through FUSE, which is a third of a sequence's transient (44 windows of 1 us), with windows that end when the output current has settled to a stated tolerance rather than after a whole clock period; and fewer fallbacks in the DC search. A DC analysis with the logic's d_cosim instance in it does not help the first: in a deck of the logic alone its outputs stayed at 0 V in ``op`` and in a stepped ``dc`` sweep, with the fuse pins set, so the logic is evaluated only in a transient.

Fourth round: where a trim sequence spends its transient
--------------------------------------------------------

CI's own run of commit abc3439 (the landing of 2026-12-21) passed in 6,747 s, 112 minutes, against the 100 aimed at. Each of the following was run on this host on 2026-12-21 between 21:12 and 21:27 (host-speed figure 12.4 s read at 21:27, as they ended), outside signoff, on the header, netlist and fuse word that the trim_sequence runs of the CI run of 16:39 left in their folders (tt, ss and ff, sample 1), with up to five simulations at a time.

- **Word windows through FUSE.** The word applied through FUSE with the trim skipped, and each of the 44 windows read at 0.1, 0.2, 0.3, 0.5, 0.75, 1.0 and 1.5 us after its code was set. A window of 1.5 us took 10 to 15 s of wall time, so the 44 windows of 1 us in a sequence cost about 370 s of its roughly 3,300 at light load, about a ninth, not the third that the stop times had suggested. The output current is still moving after 1 us: between 1.0 and 1.5 us it rose by up to 3.4 nA at tt, 1.1 nA at ss and 10.4 nA at ff (0.08 LSB, code 640 at IOUT 0.6 V), a slow tail nearly proportional to the code, smaller at 1.2 V. Because it is nearly a gain error, the word's INL read at 1.0 us differs from that read at 1.5 us by 0.0015 (tt), 0.0009 (ss) and 0.0051 LSB (ff), and at 0.5 us by at most 0.002 LSB more. Shorter windows would save at most about a twentieth of a sequence and read a less settled current, so the windows stay at 1 us; the tail belongs with the slow bias line of the crossing finding crossing_settle.
- **Transient per clock.** Eight trim clocks at tt took 268 s (33.5 s a clock beside four other runs) in 2,164 timepoints, 488 of them rejected, and 9,242 Newton iterations; 73 % of the time was in device loads. Of the 163 accepted points a clock, 125 lie within 25 ns of the two clock edges and about 40 within 3 ns of each, where the clock gate, the logic's bridges, the kit buffers on its outputs and the comparator's latch switch. The rest of the clock takes a point every 50 ns, the largest step. So the cost of a clock is in its two edges, and cutting it would need fewer or slower edges in the circuit, which is not a bench's choice.
- **Fallbacks in the DC search.** The search of tt sample 1 with the iterations of each point counted (``rusage totiter``): 9,401 iterations and 272 s; the 65 moves to a new state took 7,744 of them, the 65 points after the comparator's inputs are set 1,466, so the fallbacks come with the moves themselves, not with the point after a move that ngspice's device predictor extrapolates from the move. Moving one pin at a time, the pins that fall first: 10,083 iterations, 292 s; the pins that rise first: 12,303 iterations, 345 s. Single-pin steps rarely fell back, but a toggled trim bit alone still took 20 to 140 iterations, so the sum did not drop. All three searches found the same gain and codes.

- **Huge pages.** The host's transparent huge pages are given only to memory that asks for them, and ngspice does not, so a run of the core spreads its 3 GB of device models over 4 kB pages. Four clocks of the same trim sequence were run twice side by side from 22:18 to 22:23, beside seven DC runs of a whole CI run and the array's configuration, once with ``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``, which makes glibc's malloc ask for them: 2.47 GB of that run lay in huge pages, and it took 161 s for the four clocks and 74 s for its first operating point against 171 s and 85 s, in the same 1,311 timepoints.

Only the last went in. The Makefile exports that setting, so every simulation of the sign-off asks for huge pages. It does not change a figure: the whole ``.ci/run`` of 22:24 on 2026-12-21 (commit 8fd47e7, host-speed 9.3 s, nothing else on the host but a few seconds of Tcl tests) gave every figure of the run of 16:39 again, to the digits of the README's tables, and took 5,481 s, 91 minutes, with its six trim sequences at 3,167 to 3,679 s of CPU each and 61.5 minutes of wall time at most. Scaled by the host-speed figures, the run of 16:39 would have taken about 105 minutes at 9.3 s. So the time aimed at, about 100 minutes on a slow host, is met at this reading, but not at the slowest readings of this host (about 160 minutes at 16.2 s by the same scaling), and ci_time stays in the pending list. A second whole run, at 00:01 on 2026-12-22 (commit e9f2886, which times the logic's hold at a faster library, host-speed 9.2 s), took 5,379 s with the same analog figures.

Fifth round: a host of any size
-------------------------------

``.ci/run`` now prints the host's cores and memory and a host-speed figure of its own (``tcl/host_speed.tcl``, the same fixed deck the developers time their hosts with), runs as many simulations at a time as the cores or as the memory holds at about 3.3 GB a run, whichever is fewer, and prints the CPU time of its runs and the peak memory in use at its end. A first version of those last lines named an awk variable after the builtin ``system``, and the run of 18:15 on 2026-12-22 passed every check and then exited 2 there. The CPU time is read from the shell's own ``times``, which a pipe would run in a subshell that counts no children.

The swap file moved out of the project's tree (failure note on planted faults rerunning the whole specification), so the planted faults now rerun only their rows, 213 s in the run of 19:24.

The whole run of 19:24 on 2026-12-22 (commit e47d2c7, 8 cores, host-speed 6.8 s) took 3,292 s of wall time and 21,202 s of CPU. Its trim sequences took 1,564 to 1,642 s of CPU each and its model_agree transients 364 to 407 s, half of what the same benches took in the run of 04:58 that day at a host-speed figure of 8.2 s. The host was about a fifth faster, and the rest came with the mended cascode bias, comparator state and ladder, which were not examined one by one for their share. The sequences still hold about 9,600 s of the CPU and the DC runs about 4,600 s, so on two cores the run needs about three hours. signoff starts runs in the order of the rows, the locked file's first, so the DC runs of the first two locked rows start before the sequences. The order wanted is the sequence rows first, then model_agreement, then the DC rows, which only the lock's owner can give.

Sixth round: the analog truncation tolerance and dc readbacks
-------------------------------------------------------------

ngspice lowers ``trtol`` from its default of 7 to 1 in every deck that holds XSPICE devices, and the logic's bridges and its d_cosim instance are such devices, so every whole-macro transient ran at a truncation tolerance seven times tighter than an analog deck's. An ``.option trtol`` has no effect there, which is why ``trtol=20`` changed nothing in an earlier trial. ngspice reads the control variable ``xtrtol`` in its place. Each of the following was run on this host on 2026-12-23 (host-speed figure 7.7 s at 01:48) outside signoff, on the deck, header and netlist of a trim_sequence run of tt sample 1, for the first 16 clocks after TRIM rose, with the tester's stop three quarters of a period after each rising edge:

=====================================  ==========  ==========  ===========================================
Setting                                Accepted    Newton      Sense node and decisions against the first
                                       timepoints  iterations
=====================================  ==========  ==========  ===========================================
as landed (``trtol`` 1 in effect)      3,116       17,421      reference
``tran`` step 100 ns in place of 50    3,099       18,692      within 86 uV, same decisions
``.option trtol=20``                   3,116       17,421      identical
``set xtrtol=3``                       2,001       11,467      within 66 uV, same decisions
``set xtrtol=7``                       1,502       8,585       within 7.2 uV, same decisions
=====================================  ==========  ==========  ===========================================

One trim code moves the sense node by about 0.59 mV. The largest differences all fall at clock 9, where the first gain trial has just moved the sense node by 35 mV and it is still settling at the stop, 250 ns after the decision; at the other clocks they stay within 8.6 uV (3.6 uV with ``xtrtol`` 7). Of the points as landed, about 140 a clock lay within 10 ns after the two clock edges, where the clock gate, the kit buffers, the switch drivers and the latch switch one after another, and most of the rest between them, so a larger step cap does nothing.

What went in:

- ``set xtrtol=7`` in the trim sequence's start-up file and in the control block of the function, power, compliance and power_code decks. A function run at tt gave 0.1085, 0.0084 and 0.2911 against 0.1086, 0.0083 and 0.2911 (code walk, fuse cells and fuse gain), and a power run the same full-scale and code-0 power to five digits.
- The trim sequence's readback on dc points. After DONE the transient stops, and the same sample is opened as a dc session of the core (placed first in both decks, so its mismatch draws are the same). The sequence's word drives the trim pins as the logic passes FUSE through, each segment code is steered as the logic decodes it, and the output current is read at IOUT 0.6 and 1.2 V, the same codes and the same arithmetic as the transient windows through FUSE read before. The dc search of the same sample runs in that session too. On tt sample 2 the word, the clock count and the differing fields came out the same, the cell spread 0.0722 against 0.0726 LSB, the word's INL 0.1558 against 0.1559 LSB and its DNL 0.1364 against 0.1368 LSB, the difference being the slow tail that the 1 us windows had not waited out. The FUSE path itself is read by the function bench's rows fuse_cells and fuse_gain.
- model_agree reads its transistor side on the dc session that fits the model, with the boundary codes steered as the logic decodes them, in place of a transient of the whole macro through FUSE. Here the reading is not the same: on the netlists of commit fad3f80, tt samples 1 and 2 gave 0.0201 and 0.0199 LSB through the transient and 0.0006 and 0.0022 LSB on DC points (``signoff sim`` runs of 02:40 and 02:50 on 2026-12-23). The transient read each code 1 or 3 us after it was set, while the output still crept by a few nanoamperes (failure note on the settling of the model agreement), and the model is static, so the DC points are the comparison the row means; the run of the transient took about 400 s of CPU a sample and the DC one about 106 s.
- The power and compliance decks step up to 1 us between their edges. The compliance run at ss gave 4.0 against 4.1 nA. The function deck keeps its 50 ns step, because with 1 us its fuse reading at tt moved from 0.0083 to 0.0518 LSB.

The whole ``.ci/run`` of commit f00f8e7, started at 04:23 on 2026-12-23 in a fresh clone with an empty HOME (8 cores, seven simulations at a time, host-speed figure 7.0 s), exited 0 after 2,247 s with 14,149 s of CPU in its runs and a peak of 21.7 GB in use, against 3,808 s and 24,689 s for fad3f80. Its own table of CPU by bench, from samples of each simulator every 5 s, gave the six trim sequences 812 to 907 s each (5,142 s, against about 1,960 s each before), trim_temp 2,115 s and trim_inl 1,830 s for their 32 DC runs, function 1,104 s, model_agree 554 s (56 to 134 s a run, against 364 to 522 s of transient each before), settle 450 s and the planted faults about 490 s, with every other bench under 300 s.

That is not the 10,000 s aimed at, and on two cores the CPU alone would need about 118 minutes. What is left, as measured:

- The trim sequence's transient is about 80 accepted timepoints a microsecond, most of them in the 10 ns after each clock edge, where the kit's clock gate and buffers, the switch drivers and the latch switch one after another. Fewer points there would need fewer or slower edges in the circuit.
- The DC runs cost more than before the comparator and the ladder were changed: a DC search of tt sample 2 run outside signoff took 11,526 Newton iterations and 155 s against 8,702 and 119 s on the netlists of commit fad3f80, with 26 fallbacks to gmin stepping in its 65 moves against 23, each about 380 iterations against 290. Those fallbacks hold 86 % of its iterations, and why a trim or steering move fails its warm Newton step is still not known.
- The function bench's 210 us code walk holds its 50 ns step, because 1 us moved its fuse reading at tt from 0.0083 to 0.0518 LSB, and the settle bench holds its 5 ns step, because 50 ns with the waveform read on a 5 ns grid moved its settling time at ff from 0.193 to 0.130 us.

Seventh round: the trim after power-up
--------------------------------------

The trim_powerup bench runs the production procedure on the whole macro from a supply ramp at tt, ss and ff with two mismatch samples each, because signoff draws mismatch in two samples at the least. Its six runs took 5,339 s of CPU in the whole run of 19:42 on 2026-12-23 (host-speed 7.5 s), and the 25 us that the procedure now waits with TRIM low added about 5 % to each trim sequence, so that run took 21,027 s in all.

Running trim_sequence itself from the ramp, with the rows of trim_powerup reading its figures, would save those six runs, and was not done. In the whole run of 18:37 the two benches trimmed each sample to the same gain code, but the words of the power-up trim sat one code apart in some cells. At tt sample 1 eight cells of the power-up word lay one code above the DC search of that sample, where the trim from an operating point differed in one field, so that bench would have moved the listed miss sequence_word from 4 to 8 fields. Running the power-up rows on nominal devices would halve their cost, but would judge the cell spread without mismatch.

