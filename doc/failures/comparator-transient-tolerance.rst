Comparator decisions at the default tolerance
=============================================

At the default reltol of 1e-3 the comparator gave wrong decisions in transient. The single-stage comparator decided in no order for inputs between -1.5 and +1.5 mV with either trapezoidal or gear integration. On the comparator alone, the two-stage comparator with 20 to 40 mV at the latch input still got 2 of 8 decisions wrong at tt and 6 of 8 at ss in the sequence of the comparator bench. Its latch tail (w=2 l=0.15) made the StrongARM regenerate in well under 1 ns, and at this tolerance the simulator crossed the whole regeneration in one time step, so the outcome did not follow the input.

The latch tail is now w=0.42 l=1, which spreads the regeneration over about 2 ns after the falling edge. At the default tolerance every decision of that sequence then came out right at tt, ss and ff, and static inputs of 0.05 mV either way were decided right at every corner (0.01 mV still failed at ss). The comparator bench still sets reltol 1e-4 for its transient, and the offset bench uses gear at reltol 1e-5 for its bisection, where every decision was right down to 0.02 mV at the input. A transient whose result depends on decisions closer than about 0.05 mV must do the same.
