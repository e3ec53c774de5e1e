Kautrim datasheet
=================

Kautrim is a 10-bit current-sink DAC hard macro on SKY130 1.8 V devices. It programs a buck regulator's output voltage by sinking 0 to 127.875 uA (LSB 125 nA) from the regulator's feedback node. A production trim that the macro runs itself holds its INL within 0.5 LSB: a resistor string and a comparator judge each of its 15 MSB cells in turn against one target, and the logic writes a 65-bit word for off-macro fuses, which returns on the FUSE pins in normal use.

The current comes from one array of 1,023 unit sinks, grouped as 15 thermometer cells of 64 units and six binary bits of 1 to 32 units. Each cell and bit has one cascode and one differential switch that steers its current to IOUT or to the DUMP bus. A wide-swing cascode mirror sets the unit current from IREF with a 5-bit geometric gain trim, and each MSB cell carries a 4-bit trim of 1/8 LSB steps. The trim logic is synthesisable SystemVerilog.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - CODE[9:0]
     - in
     - static code; bits 9:6 select the thermometer cells, bits 5:0 the binary bits
   * - IREF
     - in
     - reference current, 8 uA nominal, sunk by the macro
   * - VREF
     - in
     - trim string reference, 1.2 V nominal; it must be present in normal mode too, where it sets the level of DUMP through a gate, and it is loaded only in trim mode
   * - CLK
     - in
     - 1 MHz, used only in trim mode
   * - TRIM
     - in
     - high selects trim mode; low resets the trim logic and selects FUSE. It must be low while VDD ramps, for 25 us after VDD has reached 1.7 V, and for two clock periods before it rises
   * - FUSE[64:0]
     - in
     - fuse word, applied in normal mode
   * - IOUT
     - out
     - sink current, compliance 0.6 to 1.2 V
   * - TRIM_WORD[64:0]
     - out
     - trim word, valid while DONE is high
   * - DONE
     - out
     - trim finished
   * - TRIM_ERR
     - out
     - the word must be rejected, because a search ended at an end code or a cell code was clamped
   * - VDD, VSS
     - supply
     - 1.7 to 1.95 V

Modes
-----

In normal mode (TRIM low) the trim logic is held in reset. CODE is decoded to the 21 steering switches, the word on FUSE sets the gain and cell trims, DUMP is held near the level of IOUT by a follower from VDD whose gate is on VREF, and the resistor string carries no current. The output follows a code change within the settling time given below. CLK may be stopped.

In trim mode (TRIM high) DUMP is switched to the sense resistor. The cell under test is steered to DUMP and every other cell and bit to IOUT, so only that cell flows through the sense resistor. The comparator compares the sense node with tap 12 of the 16-segment string, so each cell is trimmed to VREF/(16 Rseg), 8 uA at the typical corner. The DAC changes state on rising edges of CLK, the comparator decides on the falling edge, and the logic samples the decision on the next rising edge, so every decision sees 500 ns of settling.

Trim sequence
-------------

TRIM must be low while VDD ramps and for at least 25 us after VDD has reached 1.7 V, because the gain search needs a settled bias (see Supply under Integration), and for two clock periods before it rises. The reset is released through two flops on CLK, and DONE rises 90 clocks after TRIM.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - Action
   * - reset release
     - 2
     - two flops on CLK release the logic
   * - settle
     - 4
     - gain code 16 and every cell code 8; the bias settles
   * - gain search
     - 19
     - successive approximation of the 5-bit gain with cell 0 at code 4, so the gain rounds to the nearest code; bits 3 and 2 get 5 clocks each, the others 3
   * - hold
     - 4
     - the bias settles at the found gain
   * - cell search
     - 60
     - successive approximation of each cell's 4-bit code, one clock a bit
   * - normalise
     - 1
     - every code is shifted so that the mean code is 8; DONE rises

TRIM_ERR rises with DONE when the gain or a cell search ended at code 0 or at its top code, or when the normalisation had to clamp a cell code. A state outside the sequence returns to the start on the next clock, so no power-up state can raise DONE with a word that was never searched. TRIM dropped at any time returns the macro to normal mode at once.

Trim word
---------

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Stored
   * - 4:0
     - gain code, 0 to 31
     - bit 4 inverted
   * - 5+4k+3 : 5+4k
     - code of MSB cell k (k = 0 to 14), 0 to 15
     - bit 3 inverted

Because gain bit 4 and bit 3 of every cell code are stored inverted, a blank word (all zeros) decodes to mid gain (code 16) and every cell at code 8, which is monotonic untrimmed. A cell code moves its cell by 1/8 LSB a code, from -1 LSB at code 0 to +7/8 LSB at code 15. The gain moves the unit current by 1.52 to 1.57 % a code, from 0.82 to 1.32 of its value at code 13.

Integration
-----------

- **Supply.** VDD of 1.7 to 1.95 V. In normal mode the macro draws the output current plus its bias (see Electrical characteristics). IOUT is valid only once the bias has settled after VDD rises, and before then it can rise above full scale. After a 1 us ramp from 0 V with IREF and VREF present, IOUT at code 1023 peaks at 1.69, 2.55 and 2.68 times full scale and settles within 0.5 LSB 15.1, 17.0 and 20.2 us after VDD reaches 1.7 V at ss, tt and ff (powerup bench on nominal devices, signoff sim run of 17:28 on 2026-12-23, ``make power-up``).
- **IREF and VREF.** IREF sets the unit current through the trimmed mirror, and VREF with the on-macro string sets the trim target, so the trimmed output scales with VREF over the string's resistance. Both must be the same in production trim and in use. VREF is loaded only while TRIM is high, but it must also be present in normal mode, where it sets the level of DUMP through a gate.
- **Fuses.** The 65 bits of TRIM_WORD are blown as read when DONE is high and TRIM_ERR is low, and return on FUSE[64:0]. An unprogrammed fuse reads 0.
- **Production procedure.** The Tcl package ``kautrim::production`` in ``tcl/`` drives the part through a tester interface. Started once VDD has reached 1.7 V, it holds TRIM low for 25 us, the last two clock periods of it clocked, raises it, clocks until DONE, reads the word and TRIM_ERR, writes the fuse map, applies the word on FUSE and lowers TRIM. It fails after 100 clocks without DONE, rejects a word flagged by TRIM_ERR, and writes no map when a pin or the word cannot be read.
- **Output.** IOUT must stay within 0.6 to 1.2 V. The benches load it with 2 kOhm to 1.0 V and 10 pF for settling.

Behavioural model
-----------------

``model/kautrim.va`` models the macro in normal mode for system simulation. It is compiled with OpenVAF (``make model``) and loaded in ngspice with ``pre_osdi build/model/kautrim.osdi``, and it is instantiated with the pins IOUT, VDD, VSS, CODE0 to CODE9 and FUSE0 to FUSE64 in that order. A CODE or FUSE pin reads high above half of VDD. The model is static: it gives the settled output current of the applied code and word, with each segment's output conductance, and has no trim mode, no settling and no supply current.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - cell0 to cell14
     - each MSB cell's current at trim code 0, at the reference gain code and IOUT of 0.9 V
   * - trimK_0 to trimK_3
     - the current that each trim bit of cell K adds
   * - bit0 to bit5, zero
     - each binary bit's current and the current at code 0
   * - g_cellK, g_bitJ, g_zero
     - each segment's output conductance about 0.9 V
   * - gain_ratio, gain_reference
     - the current ratio of one gain step and the gain code at which the currents were taken

The parameters of a given corner and mismatch sample are fitted from DC runs of the analog core by ``tcl/model_fit.tcl``. Fitted sets of the three corners, with no mismatch, are kept in ``doc/records``.

Electrical characteristics
--------------------------

The figures come from the whole CI run of 19:42 on 2026-12-23 (commit 347260c), each the worst over the corners and mismatch samples its row names, at tt (1.8 V, 27 C), ss (1.7 V, -40 C, resistance and capacitance high) and ff (1.95 V, 125 C, low). The unit array is the extracted layout in every run that holds it, and every other block is the schematic. The model rows come from the Verilog-A model, fitted to block runs of the same corner and sample in that run, except the row of 64 mismatch samples, which comes from a ``make records`` run at 03:53 on 2026-12-22 on the circuits of that day, before the cascode bias, the comparator, the ladder and the dump level were changed.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - Value
   * - INL after trim
     - tt, 16 mismatch samples
     - 0.5 LSB
     - 0.240 LSB
   * - INL after trim
     - ss and ff at -40 and 125 C, words found at 27 C
     - 0.8 LSB
     - 0.240 LSB
   * - DNL after trim
     - as above, no missing code
     - 0.5 LSB
     - 0.229 LSB
   * - INL before trim
     - tt, 16 mismatch samples
     - 1 LSB (aim)
     - 0.333 LSB
   * - full-scale shift
     - IOUT 0.6 to 1.2 V, ss, -40 C
     - 62.5 nA
     - 4.7 nA
   * - settling to 0.5 LSB
     - code 0 to 1023 into 2 kOhm to 1.0 V with 10 pF, ss
     - 2 us
     - 0.159 us
   * - settling to 0.5 LSB
     - as above, tt and ff
     - 2 us
     - 0.169 and 0.183 us
   * - supply power
     - normal mode, full scale, tt, 1.8 V
     - 0.2 mW
     - 0.0845 mW (0.323 mW at code 0)
   * - trim sequence
     - whole macro, every corner, 2 samples each
     - 100 clocks
     - 90 clocks
   * - cell spread after trim
     - the sequence's word on DC points of the same sample, every corner
     - 0.25 LSB
     - 0.084 LSB
   * - trim after power-up
     - 1 us supply ramp from 0 V, TRIM raised 25.05 to 25.18 us after VDD reached 1.7 V, every corner, 2 samples each
     - TRIM_ERR low, 0.25 LSB cell spread
     - TRIM_ERR low, 0.086 LSB
   * - INL and DNL of the trimmed word
     - as above, IOUT 0.6 and 1.2 V
     - 0.5 LSB
     - 0.260 and 0.234 LSB
   * - gain trim step
     - every corner
     - 1.2 to 1.6 %
     - 1.52 to 1.57 %
   * - comparator noise at the decision
     - trim-mode path, gate line and VREF noiseless, estimated from .noise over the settled fraction, every corner
     - 100 uV
     - 95.1 uV
   * - trim logic timing
     - routed, ss at -40 C and 1.60 V, ff at 100 C and 1.95 V, 5 % derate
     - 0 ns slack
     - 597 ns setup, 0.1115 ns hold
   * - INL after trim, model
     - the macro's search run on the model, every corner, 2 samples each
     - 0.5 LSB
     - 0.184 LSB
   * - INL after trim, model
     - 64 samples of 0.8 % unit mismatch at each corner (make records)
     - 0.5 LSB
     - 0.239 LSB
   * - model against transistors
     - end-point INL at the 32 boundary codes, core on DC points, every corner, 2 samples each
     - 0.1 LSB
     - 0.0031 LSB

The supply power at code 0 is higher than at full scale because the unused cells are steered to DUMP, which is fed from VDD in normal mode. That current is the design's: the cells always conduct, and in normal mode the supply carries whatever IOUT does not. With code 0 held from power-up the supply draws the same current as at code 0 after full scale, within 0.0021 uA at every corner in the same run.

Characteristic curves
---------------------

The plots are drawn by ``doc/plots.tcl`` (``make plots``) with gnuplot from the records in ``doc/records`` and from run folders of ``signoff sim``, and each names its source under the plot.

.. image:: plots/linearity_tt.png

INL and DNL over every code at tt and IOUT 0.9 V from the model, fitted with no mismatch and given random unit mismatch of 0.8 % from seed 1 (``make records`` of 03:53 on 2026-12-22), with the blank word and after the model's own trim. Below them the model is compared with the analog core on DC points at the 32 boundary codes with the model's fitting word (model_agree, tt sample 1, in the whole CI run of 04:23 on 2026-12-23, commit f00f8e7). The records were made on the circuits of 2026-12-22, before the cascode bias, the comparator, the ladder and the dump level were changed.

.. image:: plots/montecarlo_tt.png

INL and DNL before and after trim over 64 samples of 0.8 % unit mismatch at tt (model, same records).

.. image:: plots/gradients_tt.png

INL against a linear and a quadratic threshold gradient across the array, before and after trim (model, same records). The common-centroid placement cancels the linear gradient in every cell, and a quadratic gradient moves only the binary bits against the cells, which the trim cannot correct.

.. image:: plots/inl_vs_iout_tt.png

INL after trim of mismatch sample 1 against the IOUT voltage over the compliance range (model, same records).

.. image:: plots/settle_tt.png

The code 0 to 1023 step into 2 kOhm to 1.0 V with 10 pF at tt on transistors (settle, in the whole CI run of 04:23 on 2026-12-23, commit f00f8e7). The output settles to 0.5 LSB in 0.169 us and to 0.1 LSB in 1.30 us, without overshoot. The same bench gives 0.159 and 1.36 us at ss, where the specification judges it, and 0.183 and 0.75 us at ff. DUMP is held near the level of IOUT, so a cell's common node hardly moves when it is steered across. The slow tail to 0.1 LSB is VCAS recovering from the 0.08 to 0.11 V that the common node still moves at tt and ss.

.. image:: plots/sequence_tt.png

The trim sequence of tt sample 1 on transistors (trim_sequence, in the same CI run): the sense node, the comparator output and DONE. The gain search runs first with cell 0 held at code 4, then each cell's four decisions, and DONE rises at clock 90.

.. image:: plots/power_tt.png

Supply power in normal mode against a static code at tt on transistors (power_code, one signoff sim run a code from 20:22 to 20:25 on 2026-12-22, the runs that ``make power-runs`` makes). The power falls from 0.323 mW at code 0 to 0.085 mW at code 1023, by 15 uW for every 64 codes, because the current of the cells that are off is drawn from VDD through DUMP. That dump current is the design's. With code 0 held from power-up the supply draws what it draws at code 0 after full scale (power bench of the same CI run, within 0.0021 uA at every corner).

Layout
------

.. image:: kautrim_array.png

The unit array with its 21 cascodes, drawn by ``layout/kautrim_array.tcl``: 64 columns by 16 rows of units in a ring of dummies, each MSB cell in a common-centroid pattern about the centre, the cascodes in a column at the side. It passes the kit's KLayout DRC deck and Magic's full rules and matches its schematic in LVS with every unit device one by one.
