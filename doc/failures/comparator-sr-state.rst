Comparator SR latch state in normal mode
========================================

With SENSE_EN low the StrongARM latch is held in reset, so set and rst are both low and the NOR set-reset latch behind it only holds. Nothing gave it a state. The nominal operating point of the bias_loop bench at the ff_high_hot crossing left q and q_bar both at 1.008 V with the supply 150 uA higher than at the other crossings, and a transient starting from that point kept the state. At tt the power bench drew 43.4 uA more at code 0 held from power-up than at code 0 after full scale, while ss and ff showed no difference. The midway state draws crowbar current through the SR latch and the output buffer, and whether the operating point lands there depends on the corner, so the supply current in normal mode was not defined.

The q side of the latch is now a three-input NOR with en_bar as its third input: one pfet in series at the top of its pull-up stack and one nfet from q to VSS, both the size of the existing devices. While EN is low q is held low and q_bar high, so OUT is low and the gate stays static CMOS. In trim mode en_bar is low and the latch works as before. SENSE_EN rises just after a rising CLK edge, so the reset is released about 500 ns before the first decision, and that decision was taken correctly for +0.3 mV and -0.3 mV at tt, ss and ff in a deck of the comparator alone.

The power bench now holds code 0 from power-up, then full scale, then code 0 again, and prints the difference of the two code-0 supply currents (row power_code0_state, at most 1 uA at every corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Difference before, uA
     - Difference after, uA
     - Code 0 supply power after, mW
   * - tt
     - 43.42
     - 0
     - 0.3032
   * - ss
     - 0.0003
     - 0.0003
     - 0.2850
   * - ff
     - 0.004
     - 0.0039
     - 0.3471

The figures are from ``signoff sim signoff/kautrim.toml power --corner tt,ss,ff`` with the extracted array and no mismatch, before the change at 17:15 and after it at 17:37 on 2026-12-22.

The operating point of the bias_loop deck with the schematic array, run once with the old comparator and once with the new one, shows the state itself. Each figure is the operating point followed by 3 us of transient (supply averaged over the last microsecond).

.. list-table::
   :header-rows: 1

   * - Corner
     - q and q_bar before, V
     - Supply before, uA
     - q and q_bar after, V
     - Supply after, uA
   * - ff_high_hot crossing
     - 1.008 and 1.008
     - 190.0 (191.6 in transient)
     - 0.000 and 1.95
     - 46.9 (48.5)
   * - tt
     - 0.902 and 0.902
     - 75.6 (77.1)
     - 0.000 and 1.80
     - 35.9 (37.4)

The bias_loop figure of 75.6 uA at tt against 40.3 uA at ss in earlier CI runs was therefore the same state.
