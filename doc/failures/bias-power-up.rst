Trim rejected after power-up
===========================

Every macro bench started from an operating point with VDD already at its level, so none raised TRIM soon after a supply ramp. Run that way, the trim of a good part was rejected at tt. With VDD ramped from 0 to 1.8 V in 1 us, IREF and VREF present from the start and TRIM raised two clock periods after the ramp, DONE rose after 90 clocks with TRIM_ERR high on both mismatch samples: the gain search ended at code 16 and every cell search at code 0, so the word was the blank word (trim_powerup, signoff sim run of 17:03 on 2026-12-23, 2 samples at tt).

The bias loop is open until VCAS has risen. VCAS charges its 40 pF capacitor from the bias mirrors, and while it is low the reference cascode carries none of the reference units' current, so the reference drain rises to VDD, the follower drives the gate line to about 0.97 V, and the compensation capacitor charges with it. Once VCAS is up the gate line stands about 0.17 V above its settled level and the reference units carry 2.5 times their current. The follower is cut off and the gate line falls only through its 6 uA sink, about 35 mV/us across the 230 pF of unit gates. The reference drain has meanwhile fallen close to VSS, so the gate line passes its level and undershoots by about 0.1 V before the follower takes it back. In normal mode at code 1023 the output peaks at 2.55 times full scale at tt and settles within 0.5 LSB 17.0 us after VDD reaches 1.7 V (powerup bench, signoff sim run of 17:28 on 2026-12-23, nominal devices: 15.1 us and 1.69 times at ss, 20.2 us and 2.68 times at ff). In the trim run of 17:03 the gate line stood at 0.772 V at the decision of gain bit 4 (11 us), against about 0.790 V settled, so bit 4 was kept, and at the gain one bit too high every cell read high down to code 0.

Two changes to the gate-line driver were run on the analog core alone in normal mode at tt, sample 1, from the same ramp:

- Four times the follower's sink current (24 uA): peak 2.29 times full scale, settled within 0.5 LSB 11.9 us after VDD reached 1.7 V (16.7 us before), with 32 uW more supply power.
- A class-AB driver, a low-threshold pfet from the gate line to VSS whose gate follows the reference drain through a replica follower and a pfet diode at 1 uA, at the same 6 uA in all: peak 2.53 times full scale, settled in 11.2 us.

Neither removes the overshoot, because the gate line still runs ahead while VCAS rises, and the reference drain still falls to VSS when it overshoots, so the undershoot remains. A cure in the circuit would bring VCAS up before the trimmed mirror, which was not attempted. The circuit is left as it is.

The datasheet now requires TRIM to stay low for 25 us after VDD has reached 1.7 V, above the 20.2 us that the output takes at ff, and the production procedure holds TRIM low for 25 us, the last two clock periods of it clocked, before it raises TRIM. The trim_powerup bench runs the production procedure on the whole macro after the 1 us ramp and raises TRIM 25.05 to 25.18 us after VDD reaches 1.7 V (rows powerup_trim_error and powerup_cell_spread). In the signoff sim run of 17:36 on 2026-12-23 every sample at tt, ss and ff trimmed with TRIM_ERR low and a cell spread of 0.047 to 0.086 LSB, and the whole CI runs of 18:37 and 19:42 that day gave the same spreads. The datasheet's Integration section gives the output's settling after power-up and its peak.
