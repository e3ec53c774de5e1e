Preamp bandwidth against recovery
=================================

The comparator's noise comes almost entirely from the thermal noise of the string and the sense resistor at its inputs, so only a narrower band ahead of the latch lowers it. The noise figures below are estimates from .noise, because devices are silent in transient, with the tap and the sense node driven through the string's own resistance (``benches/comparator_offset.sp``).

The first preamp was one resistor-loaded stage with 14 x 14 um MIM load capacitors and a pole near 35 ns. Its noise was 92 uV at ss, 104 uV at tt and 141 uV at ff against 100 uV.

The first attempt raised the load capacitors to 20 x 20 um, which moves the pole from about 35 ns to 70 ns. The first decision after a whole-cell step then failed at ss, -40 C. The step drives the preamp far into limiting, and with the slower pole it cannot return to the 3.7 mV that 0.3 mV gives at its output within the 500 ns before the falling edge. The sense node itself needs about 300 ns to come within 0.3 mV of its final value after the step, so little time is left for the preamp.

In the second attempt the preamp has two resistor-loaded stages, with 18 x 18 um MIM capacitors on the first and 16 x 16 um on the second. The first stage's outputs are shorted by a PMOS switch from each rising edge of CLK until an RC delay, made of the same resistor and capacitor kinds as the stage, runs out (270 ns at tt, 340 ns at ss and 225 ns at ff). The stage therefore starts from zero once the sense node has settled and never carries the step to the falling edge. The second pole also filters the second stage's own noise, which the first stage's gain of about 9 divides only weakly. This attempt meets the row.

| Corner | Noise, first preamp | Noise, now | Decisions on the analog core, two after a whole-cell step | Smallest first-stage output at a decision |
|---|---|---|---|---|
| tt | 104 uV | 65 uV | 8 of 8 right | 2.33 mV |
| ss | 92 uV | 52 uV | 8 of 8 right | 3.05 mV |
| ff | 141 uV | 85 uV | 8 of 8 right | 1.22 mV |

Note that the reset leaves the first stage at about 90 % of its settled output at the falling edge at ss, where the window after the reset is shortest. The noise that the latch sees is then about 10 % higher against the signal than the stationary .noise figure says, which still stays under 100 uV. The noise of the cell under test itself is not part of the figure.
