Common-node step at a code change
=================================

The settle bench (code 0 to 1023 into 2 kOhm to 1.0 V with 10 pF) settled to 0.5 LSB in 0.212 us at tt and 0.174 us at ss, but in 1.669 us at ff against 2 us. At ff the output overshot by 1.28 LSB about 0.7 us after the step and came back with a time constant of about 0.8 us, so it was still 0.29 LSB high 2 us after the step and reached 0.1 LSB only after 2.54 us.

Cause
-----

In normal mode DUMP was held at VDD, less about 20 mV in its two pfets. A switch steered to DUMP was therefore saturated and held its common node C at VDD less its own gate-source voltage, while a switch steered to IOUT was in triode and held C near IOUT. At the step every common node fell from 1.133 V to 0.717 V at ff (0.913 V to 0.711 V at tt, 0.740 V to 0.672 V at ss, cell 0). The cascode drains couple onto VCAS through the cascodes' own overlap and about 0.2 pF of array wiring, so VCAS fell by 6 mV at ff and recovered through its stacks with a time constant of about 1 us. The unit drains follow VCAS, and the extracted array holds 3.8 pF of wiring between the unit drains and the gate line, so VG dipped by 0.36 mV and then rose 0.18 mV above its final value while VCAS recovered. At about 8 /V of gm/I in the units, 0.12 mV on VG is one LSB at full scale, which is the overshoot that was seen. The swing grows with VDD and falls with the switch's gate-source voltage, which is why ff (1.95 V, 125 C) was worst and ss (1.7 V, -40 C) least affected.

The schematic array has none of that wiring, so the ff_high_hot crossing, which runs the schematic array, settled in 0.292 us, but still needed 1.98 us to reach 0.1 LSB.

Fix
---

A low-threshold nfet follower (w=640 l=0.5) now sits in the ladder between the lower dump pfet and DUMP, with its gate on VREF. It holds DUMP near the level that IOUT takes in the application, 0.647 V at tt, 0.581 V at ss and 0.729 V at ff with every cell on it, so a switch steered to DUMP is in triode as well and C hardly moves when its cell is steered across. The follower's gate reaches VREF through a pfet and draws no current from it. Supply power does not change, because the dumped current still comes from VDD.

The first version left the follower's gate on VREF in trim mode as well, where its drain floats behind the two off pfets. With the sense node 0.3 V below the gate the follower conducts weakly, and the charge on its drain moved into the sense node after each trim step, so trim_cell at tt read 0.104 LSB 400 ns after the whole-unit step against 0.0625 (run of 02:23). A small nfet now pulls the follower's gate to VSS in trim mode, and trim_cell reads 0.0146 LSB (run of 02:25). The follower's source junction on the sense node sank 4.4 nA at ff and 125 C, so sense_leak read 0.053 % against 1 %. In the whole CI run of 03:28 on 2026-12-23, with the comparator's earlier reset release beside it, the follower's 0.3 pF on the sense node made the first decision after a whole-cell step at ss wrong (comparator_resolve, one wrong decision, first-stage margin -9.98 mV). The follower now reaches DUMP through an nfet switch (w=10 l=0.15) that is open in trim mode: comparator_resolve at ss gave no wrong decision with a margin of 2.77 mV, and sense_leak 0.0054 % at ff (``signoff sim`` runs of 04:20 on 2026-12-23).

Two other cures were weighed and not run. Twelve more VCAS stacks would cost another 12 uA against the 3 uA left in the bias budget, and a larger VCAS capacitor would slow the line's power-up, which by estimate already takes about 6 us (12 uA charging 80 pF to 0.95 V) of the 10 us before the step. A lower high level for both switch gates, which would hold C at the same voltage on either side, needs a replica bias line to every switch, and so a new port on the switch and the core.

Figures
-------

Settle bench, ``signoff sim`` of signoff/kautrim.toml (tt, ss, ff, extracted array) and of crossings/kautrim_crossings.toml (ff_high_hot, schematic array), no mismatch sample, on 2026-12-23. Times are measured from the end of the code edge. The runs before the fix started at 01:50 (ff, ff_high_hot) and 02:10 (tt, ss), the runs after it at 02:29 (tt), 02:31 (ss) and 02:35 (ff, ff_high_hot).

==============  =====================  =====================  ====================  ====================
Corner          before, 0.5 LSB (us)   before, 0.1 LSB (us)   after, 0.5 LSB (us)   after, 0.1 LSB (us)
==============  =====================  =====================  ====================  ====================
tt              0.212                  1.683                  0.174                 1.099
ss              0.174                  0.389                  0.163                 1.153
ff              1.669                  2.544                  0.191                 0.456
ff_high_hot     0.292                  1.977                  0.187                 0.557
==============  =====================  =====================  ====================  ====================

The overshoot after the step fell from 0.45 to 0.00 LSB at tt, from 0.11 to 0.00 LSB at ss and from 1.28 to 0.01 LSB at ff. The follower's level moves with process and temperature by more than IOUT does, so C now rises at the step by 0.081 V at tt, 0.112 V at ss and 0.003 V at ff for cell 0 (probe runs of the same bench at 02:06 and 02:42). At tt and ss the output therefore undershoots by 0.2 to 0.3 LSB and returns with the time constant of VCAS. That is why the time to 0.1 LSB at ss is longer than before, while every corner now reaches 0.5 LSB within 0.2 us. The bench's CPU time did not change (209 s at ff before, 200 s after, on a host shared with other runs).
