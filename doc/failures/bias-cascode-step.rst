Cascode bias disturbed by a code step
=====================================

The settle bench (code 0 to 1023 into 2 kOhm to 1.0 V with 10 pF) settled to 0.5 LSB in 1.71 us at tt and in 2.36 us at the ff_high_hot crossing (ff, 1.95 V, 125 C, high resistance), against 2 us. The output overshot by 1.13 LSB about 0.5 us after the step and crept back over several microseconds, and it was still 0.18 LSB high 3 us after the step.

Cause
-----

VCAS came from a single diode stack (eight cascode fingers over one triode device) at about 1 uA, and it drives the gates of all 21 array cascodes and of the two trim-mirror cascodes. At the step every cascode drain leaves the dump side for IOUT, and the charge coupled onto the gates pulled VCAS down by 11.7 mV (0.952 to 0.940 V) within 0.2 us. It had not yet reached its DC value of 0.9535 V when the step came, 10 us after power-up. The stack then recharged the line with a time constant of about 2 us, so VCAS was still 8.3 mV low 1 us after the step and 3.0 mV low after 3 us, while VG moved by less than 0.5 mV. As VCAS rises back, the source of every cascode rises with it, and the current that charges the unit drains adds to the output. The overshoot is therefore proportional to the rate at which VCAS recovers, about 30 nA per mV/us, not to its dip.

More current alone shortens the recovery but steepens it. Eight stacks (about 8 uA) recovered with a time constant of 0.32 us from a 9.4 mV dip, which raised the overshoot to 2.27 LSB and settled in 0.98 us. A decoupling capacitor alone lowers the dip but left VCAS still rising from power-up when the step came 10 us later. The line needs both a smaller dip and a stack that restores it within about 1 us.

Fix
---

The stack is now twelve copies of the former one, each fed by its own copy of the pb mirror device, so VCAS keeps its voltage (0.9535 V at tt) and its impedance drops twelvefold. A 40 pF MIM capacitor (141 by 141 um) on VCAS holds the charge of the step, so the dip is about 3 mV. The line's own capacitance is of the same order: the 21 cascodes hold about 6,900 um2 of gate at l=4, roughly 38 pF in saturation at 8.3 fF/um2. An estimate of 20 pF, made from how the recovery time scaled with the added capacitor, is lower than that, so the capacitor is taken as about equal to the line's own, not twice it. Sixteen stacks were tried first and settled a little faster at ff, but they put the supply current at full scale at 51 uA against the 50 uA budgeted for the bias branches. With twelve the extra 11 uA costs 20 uW and the supply draws 47.0 uA at full scale at tt.

.. list-table:: Settle bench at tt, extracted array
   :header-rows: 1

   * - VCAS
     - dip (mV)
     - settled to 0.5 LSB (us)
     - overshoot (LSB)
     - within 0.1 LSB after (us)
   * - one stack (former)
     - 11.7
     - 1.71
     - 1.13
     - 3.63
   * - eight stacks
     - 9.4
     - 0.98
     - 2.27
     - 1.36
   * - eight stacks, 40 pF
     - 2.8
     - 0.22
     - 0.38
     - 1.89
   * - sixteen stacks, 20 pF
     - 3.9
     - 0.74
     - 0.92
     - 1.35
   * - sixteen stacks, 40 pF
     - 2.6
     - 0.21
     - 0.50
     - 1.50
   * - twelve stacks, 40 pF (chosen)
     -
     - 0.21
     - 0.45
     -

Figures after the fix
---------------------

The settle bench on the extracted array with twelve stacks (signoff sim, 18:00 to 18:08 on 2026-12-22), with sixteen stacks (17:31 to 17:45) and the former circuit beside it:

.. list-table::
   :header-rows: 1

   * - corner
     - twelve stacks (us, LSB)
     - sixteen stacks (us, LSB)
     - former circuit (us, LSB)
   * - tt
     - 0.213, 0.45
     - 0.208, 0.50
     - 1.713, 1.13
   * - ss
     -
     - 0.169, 0.13
     - 0.194 (datasheet)
   * - ff
     - 1.669, 1.28
     - 1.539, 1.35
     - 3.099, 3.54
   * - ff_high_hot
     - 0.292, 0.35
     - 0.277, 0.39
     - 2.36 (pending list)

The former circuit missed 2 us at ff (1.95 V, 125 C, low resistance) as well, which no row judged; the project's configuration now judges settling at tt and ff, and the crossings' configuration at ff_high_hot. With sixteen stacks the error after the step at ff was 1.139, 0.191 and -0.011 LSB at 1, 2 and 3 us, and at tt 0.234, 0.039 and 0.002 LSB. At ff the VCAS dip with sixteen stacks was 5.9 mV (23.6 mV before), and what remains of the overshoot follows VG, which rises by 0.18 mV 0.7 us after the step, most likely because the reference loop's own cascode sees the dip.

With twelve stacks bias_loop gives a phase margin of 71.2, 65.2 and 71.9 degrees and a gate time constant of 0.154, 0.124 and 0.244 us at tt, ss and ff (signoff sim, 18:04; 71.8 degrees and 0.156 us at tt before), and VCAS stays at 0.9535 V at tt. The supply power at full scale at tt is 0.085 mW (signoff sim of power, 18:00, with the former comparator). The gain trim at tt stepped by 1.54 to 1.57 % over 0.783 to 1.259 of code 16 with sixteen stacks. The full-scale shift over IOUT 0.6 to 1.2 V at ss read 4.1 nA with sixteen stacks against 1.8 nA before, with the same full scale of 130.84 uA, and its cause was not traced.
