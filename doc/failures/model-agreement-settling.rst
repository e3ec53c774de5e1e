Model agreement settling
========================

The first model_agree read the whole macro 1 us after each code. At tt it gave 0.077 LSB in sample 1 and 0.063 LSB in sample 2, and a run with no mismatch 0.077 LSB, so the error did not come from the mismatch draws. At IOUT 0.6 V the transistors read low at the codes 64k by an amount that grew with k, to 0.07 LSB at code 960. At 1.2 V the low codes read low instead.

A transient of tt sample 1 that read every boundary code after 1, 2 and 3 us showed the cause. After a step that turns the binary bits on (64(k - 1) to 64k - 1, and 960 to 1023) the output creeps back down with a time constant of about 1.4 us, by 7.4 nA between 1 and 2 us after code 1023 and in proportion to the output current below it. The one-code steps to 64k moved 0.6 nA or less. A reading of code 1023 that is still high steepens the end-point line, so every code 64k read low against the model, more so the higher it lay, and at 1.2 V code 0 followed code 1023. With the settled currents extrapolated from the three readings the model and the transistors agree within 0.009 LSB at every boundary.

A first repair gave 3 us to the codes that switch a thermometer cell, which are the one-code steps, and made the figure worse (0.097 LSB). model_agree now reads a code more than one step from the code before it after 3 us and the others after 1 us, which leaves about 0.024 LSB of the creep at the top of the range. The figure is 0.025 LSB at tt, 0.028 LSB at ss and 0.055 LSB at ff, where the codes 64k still read up to 0.055 LSB low after their one-code step at IOUT 0.6 V (signoff sim, two samples a corner, 2026-12-22). The creep itself is a property of the bias and stays open under crossing_settle.
