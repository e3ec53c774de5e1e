Preamp bandwidth against recovery
=================================

The comparator's noise is set almost entirely by the thermal noise of the string and the sense resistor at its inputs, so only a narrower band at the preamp output lowers it. The noise figures below are estimates from .noise, because devices are silent in transient, with the tap and the sense node driven through the string's own resistance.

The first preamp had one resistor-loaded stage with 14 x 14 um MIM load capacitors, a pole near 35 ns, and an estimated noise of 92 uV at ss, 104 uV at tt and 141 uV at ff against 100 uV.

To bring the noise under 0.1 mV at every corner, the load capacitors were first raised to 20 x 20 um MIM, which moves the pole from about 35 ns to 70 ns. The first decision after a whole-cell step then failed at ss, -40 C. The step drives the preamp far into limiting, and with the slower pole it cannot return to the 3.7 mV that 0.3 mV gives at its output within the 500 ns before the falling edge. The sense node itself needs about 300 ns to come within 0.3 mV of its final value after the step, which leaves the preamp too little time.

The preamp now has two resistor-loaded stages, 18 x 18 um MIM capacitors on the first and 16 x 16 um on the second, and the first stage's outputs are shorted by a PMOS switch from each rising edge of CLK until an RC delay of the same resistor and capacitor kinds runs out (270 ns at tt, 340 ns at ss, 225 ns at ff). The stage therefore starts from zero once the sense node has settled and does not carry the step. The second pole also cuts the second stage's own noise, which the first stage's gain divides by only about 9.

| Corner | Noise, before | Noise, now | Decisions after a whole-cell step |
|---|---|---|---|
| tt | 104 uV | 65 uV | right |
| ss | 92 uV | 52 uV | right, both signs |
| ff | 141 uV | 85 uV | right |

Note that the reset leaves the first stage about 85 % of its settled output at the falling edge at ss, where the window after the reset is shortest. The noise that the latch sees is then up to about 15 % higher against the signal than the stationary .noise figure says, which still stays under 100 uV.
