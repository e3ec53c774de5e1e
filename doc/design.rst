Kautrim design
==============

Kautrim sinks its output current through 21 cascoded segments of one unit array. The bias sets the unit current from IREF through a trimmable mirror, each MSB cell carries its own fine trim, and in trim mode a resistor string and a comparator judge each cell in turn. Each analog block is a hand-written subcircuit in ``spice/``, and the top subcircuit ``kautrim`` joins the analog core ``kautrim_core`` to the trim logic.

Unit array
----------

``kautrim_array`` holds 1,023 units, each two series nfet_01v8 of w=0.7 l=16.8, because no model bin is longer than 20.2 um. Every device is its own instance, so each draws its own mismatch sample. The unit runs at about 0.24 V overdrive and 125 nA at 27 C. The kit's mismatch model gives a unit sigma of about 0.8 %.

MSB cell k joins 63 units on ``s_k``, the source of its cascode. Its 64th unit has its own drain ``u_k`` and reaches the cell through the cell's trim. Binary bit j joins 2^j units under its own cascode. Each cascode has 1.68 um of width (l = 4 um) per unit of current, so every cascode source, and with it every unit drain, sits at the same voltage. The width is drawn in fingers of 6.72 um, four units each, and bits 0 and 1 keep 1.68 um fingers. The netlist is written by ``tcl/gen_array.tcl``, and ``tests/gen_array.test`` fails when a fresh netlist differs from the committed one, when a device is longer than 20.2 um or when an instance has m above 1. The array is drawn (see Unit array layout), so the netlist carries no estimated wire loads and the benches simulate the extracted array with its own wiring.

Cell trim
---------

``kautrim_trim`` steers four pieces of current into its cell or into a bypass to VDD: the cell's 64th unit (t3) and fractions of 1/2, 1/4 and 1/8 unit (t2 to t0). The fractions are the leaves of a binary tree of unit devices, so they hold 4:2:1 by symmetry. Every piece conducts at every code, so no channel charge moves and no stack floats when a bit changes. Code 8 places exactly 64 units in the cell, and the code range runs from -1 to +7/8 LSB in steps of 1/8 LSB.

Steering switch
---------------

``kautrim_switch`` is an NMOS pair of w=1 l=0.15 from the cascode drain to IOUT and to DUMP. A cross-coupled NAND driver lets a gate fall only after the other has risen, so one side always conducts and the cascode never loses its drain.

Bias and gain trim
------------------

``kautrim_bias`` mirrors IREF through a trim mirror whose input side holds 112 + (31 - k) unit devices and whose output side holds 117 + k, so the gain (117 + k)/(143 - k) is one at code 13 and runs from 0.82 of it at code 0 to 1.32 at code 31 in geometric steps of 1.52 to 1.57 %. The range is placed off centre because the string's segment, and with it the trim target, moves further up at ss with low resistance and -40 C (21 %) than down at ff with high resistance and 125 C (17 %), while the unit current at mid gain sits about 3 % low at the cold end. Reset and a blank fuse word still select code 16, the middle of the range, which is 4.7 % above ratio one. The trimmed current feeds a reference of 64 array units under a copy of the array cascode. A low-threshold follower drives the unit gate line from the reference drain, and an RC zero on that drain holds the loop's phase margin above 60 degrees with the whole gate line as load. The bias also makes the cascode gate voltage VCAS and the comparator's tail bias VBN. The loop carries a 0 V source in series with the follower gate, which the ``bias_loop`` bench uses to break the loop by Tian's method. It is a wire in layout. The follower pulls the gate line up hard but down only through its 6 uA sink. At power-up the loop stays open until VCAS has risen, so the gate line overshoots and then slews back, and IOUT settles 15 to 20 us after VDD reaches 1.7 V (datasheet, Integration). That sets the time for which TRIM must stay low after power-up.

VCAS comes from twelve parallel stacks, each a diode of eight cascode fingers at 125 nA a finger over a long triode device that sets the unit drain voltage, and a 40 pF MIM capacitor holds the line. At a code step every cascode drain moves from DUMP to IOUT, and the charge that couples onto the 21 cascode gates moves VCAS. The capacitor keeps that dip near 3 mV, and the stacks restore it within about a microsecond. A single stack of 1 uA left an overshoot of 1.1 LSB at tt that crept back over microseconds. The unit drains follow VCAS, and the array's wiring couples them onto the gate line, where 0.12 mV is one LSB at full scale, so the charge is kept small at its source as well: DUMP is held near the level of IOUT (see Trim reference), and a cascode drain moves by about 0.1 V or less when its cell is steered, not by 0.2 to 0.4 V.

Trim reference
--------------

``kautrim_ladder`` is a string of 16 res_high_po segments of w=1.41 l=39.6 (about 9.4 kOhm each) from VREF, with tap 12 at 0.9 V, and a sense resistor of four identical segments from VREF to the sense node. In trim mode the string conducts and DUMP is switched to the sense node, so the cell under test sets the sense voltage to VREF minus four segments' drop. The comparator reads the sense node ahead of the switch. In normal mode DUMP is held by a follower from VDD, and the string and the sense resistor carry no current.

DUMP is fed from VDD through two pfets in series (w=40 l=0.15 each, as low in resistance as one of w=20), and in trim mode a small nfet pulls the node between them to VSS. A single off pfet leaked from VDD into the dump and so into the sense node (0.48 uA at ff, 125 C and 1.95 V, 5.7 % of the cell), so the trim aimed every cell high when hot. With the node between them at VSS the lower pfet's gate sits about 1 V above both its terminals, and the upper pfet's leak goes to VSS. The ``sense_leak`` bench compares the sense resistor's current with the cell's own current at ff, 125 C.

Below the lower pfet a low-threshold nfet follower (w=640 l=0.5) with its gate on VREF holds DUMP at 0.58, 0.65 and 0.73 V at ss, tt and ff with every cell on it, near the 0.67 to 0.72 V that a cell's common node takes on the IOUT side at full scale into the regulator load. A switch steered to DUMP is then in triode, as one steered to IOUT is, so its common node barely moves at a code change and little charge reaches VCAS. With DUMP at VDD less the pfets' drop, the common node of a dumped cell sat at VDD less the switch's gate-source voltage (1.13 V at ff), and the 0.42 V fall at a full-scale step left the output 1.28 LSB high for a microsecond at ff. The follower's gate reaches VREF through a pfet and draws no current, so VREF is still loaded only in trim mode, but it must be present in normal mode. In trim mode a small nfet pulls that gate to VSS, and an nfet switch (w=10 l=0.15, 11 mV at 128 uA) between the follower and DUMP opens, so the follower's 0.3 pF of junction and overlap stays off the sense node. A follower left on VREF in trim mode conducts weakly between the sense node and its own floating drain, and that charge held the sense node 0.10 LSB off 400 ns after a whole-unit trim step at tt (limit 0.0625 LSB). A follower joined to DUMP in trim mode slowed the sense node enough that, with the comparator's earlier reset release, the first decision after a whole-cell step at ss went wrong (comparator_resolve, one wrong decision in the whole CI run of 03:28 on 2026-12-23).

Comparator
----------

``kautrim_comparator`` has two resistor-loaded NMOS gain stages, a StrongARM latch that evaluates on the falling edge of CLK, and a NOR set-reset latch fed through matched inverters. Its inputs are the tap (inp) and the sense node (inn), so its output is high when the cell current is above target. The first stage's pair is w=80 l=0.5 at 15 uA a side, wide and short for gm at the area of the former w=20 l=2 pair, with 27 kOhm loads and 37 x 37 um MIM filter capacitors; the second stage is w=20 l=2 at 5 uA a side with 80 kOhm loads and 20 x 20 um capacitors. The gain ahead of the latch is about 80 at tt (40 at ff, 141 at ss), and the latch pair is w=8 l=1 with a weak tail, so the latch's own offset refers 0.051 mV sigma to the input over 8 samples at tt (0.069 mV before the first stage changed, over draws that the new devices partly deal anew). The outputs of both stages are shorted after every rising edge of CLK and released when an 8.5 x 8.5 um MIM capacitor, held at VSS while CLK is low and charged by one VBN diode's current through a PMOS mirror, crosses a long inverter's threshold: 112 to 143 ns after the edge at the corners and the crossings, with no resistor in the delay, so the release does not come later where the resistors are high and hot and the filter poles slowest. The VBN device's drain sits on the PMOS diode, so the ramp does not kick VBN and through it the gate line. The stages thus never carry their limiting from the clock before to the falling edge, and at the falling edge the latch input holds 87 to 99 % of its settled value (``benches/comparator_decision.sp``). At ss the sense node is within 0.003 mV of its final value at the release; at the fast hot crossings with high resistance it is still 3 to 5 mV away, which the first stage carries linearly, so the first decision after a whole-cell step reads up to 0.2 mV low there, and about 0.1 mV low at ss on the core, where the step also moves the gate line. The trim sequence never decides after a whole-cell step, because the dump moves from one cell to the next on one edge. At DC the short is open whatever the clock level, so the DC search reads the first stage as before. The noise at the decision, from one .noise run of the trim-mode path with the cell under test over the settled fraction, with the gate line and VREF noiseless, is 82 uV at tt, 77 uV at ss, 95 uV at ff and 78 to 98 uV at the crossings (notes on the reset release and on the comparator noise without the cell under test). Every decision sees 500 ns of settling after the rising edge that changed the array. While EN is low, en_bar holds q low through a third input of the NOR on the q side, so the set-reset latch and the output buffer rest in a defined state in normal mode and OUT is low. SENSE_EN rises just after a rising edge of CLK, so the reset is released half a clock before the first decision.

Trim logic
----------

``rtl/kautrim_ctrl.sv`` decodes the code, multiplexes FUSE in normal mode and runs the trim sequence in trim mode. TRIM low resets the logic at once, and the reset is released through two flops on CLK. TRIM must be low while VDD ramps, for 25 us after VDD has reached 1.7 V and for two clock periods before it rises, and the production procedure holds it so. A state outside the sequence (codes 6 and 7) returns to the start on the next clock. The gain is searched by successive approximation on cell 0 held at code 4, with 3 clocks for bits 4, 1 and 0 and 5 clocks for bits 3 and 2, then each cell is searched at one clock a bit. The mean cell code, rounded half up, is moved back to 8, and DONE rises 90 clocks after TRIM with TRIM_ERR when a search ended at an end code or a cell code had to be clamped to 0 or 15 by that shift. In ngspice the logic runs in d_cosim on Icarus behind ``rtl/kautrim_ctrl_cosim.sv``, and ``spice/kautrim_logic.spice`` drives every output through a kit buffer (sky130_fd_sc_hd__buf_1).

The logic is verified on its own in Icarus by ``benches/logic_bench.tcl`` and ``benches/logic_reset.tcl``, both around ``benches/logic_tb.sv``. Its analog part is a behavioural model with the same equations as the Tcl model that ``tcl/logic_sim.tcl`` searches with ``tcl/trim_search.tcl``, so that each case's word from the RTL can be compared with the Tcl search of the same cells, offset and target (cases in ``tests/cases/logic_cases.txt``). The comparator decides on the falling edge, as on transistors. Power-up is modelled by depositing a state and random register contents while TRIM is still unknown, then driving TRIM low, because the RTL's asynchronous reset acts on the edge. ``benches/logic_flow.tcl`` runs the kit's stock OpenROAD flow on ``kautrim_ctrl`` with ``flow/config.mk`` and ``flow/kautrim_ctrl.sdc`` at one thread and times the routed design again at both libraries with its extracted wires. The flow's slow library is ss at -40 C and 1.60 V, below the macro's 1.7 V, because the kit's standard cells have none at 1.7 V, and at 1.60 V they are slower cold than at 100 C. Its fast library is ff at 100 C and 1.95 V, faster than ff at -40 C (an inverter's smallest rise delay is 18.2 ps against 20.4 ps), so hold is judged where it is tightest.

Model
-----

``model/kautrim.va`` is a static Verilog-A model of the macro in normal mode, compiled by OpenVAF. It decodes CODE and the FUSE word as the logic does, with gain bit 4 and bit 3 of every cell code inverted, and sinks

    I = r^(G - G0) * (Izero + sum of the cells on + sum of the bits on) + g * (V(IOUT) - 0.9 V)

where a cell's current is its current at trim code 0 plus the piece of each trim bit that is set, r is the current ratio of one gain step and G0 the gain code the currents were taken at. Every segment has its own output conductance g. The model has no dynamics, because OpenVAF compiles cross, timer, transition and absdelay but gives wrong results with them.

The parameters come from block runs on the analog core at the corner and mismatch sample being judged (``tcl/model_fit.tcl``). The core's DC session steers every segment to IOUT at gain code 19 and the cell codes 1, 14, 3, 12, 6, 9, 2, 13, 4, 11, 7, 8, 5, 10 and 0, so that every trim bit is set in some cells and clear in others, and reads each segment's current at its switch with IOUT at 0.6 and 1.2 V. Four more words toggle one trim bit in every cell, which gives each cell's four pieces, and one more raises the gain by a code, which gives r from the sum of the cells. Each current and conductance is the line through the two IOUT voltages.

``benches/model_agree.tcl`` compares the model with the transistors at the thermometer boundaries. The compiled model is swept over all 1,024 codes in ngspice with the fitting word on its FUSE pins. The transistor side is the analog core of the same mismatch sample on DC points, in the session that fits the model: the same word drives the trim pins as the logic passes FUSE through, and codes 0, 64k - 1, 64k and 1023 are steered as the logic decodes them, with IOUT held at 0.6 and then 1.2 V through 100 Ohm, and the output current is read at each. It is read at the output, not summed from the segment currents that the fit takes at the switches, so superposition, the zero-code current and the output conductance of every segment are all tested. Both sides take their end-point INL at those codes, and the figure is the largest difference. The code walk of the whole macro with its logic, which reads the settled output a fixed time after each code, is the function bench's, and its rows fuse_cells and fuse_gain read the FUSE path.

``benches/model_trim.tcl`` fits the same model and runs the macro's search on it, with the comparator replaced by a comparison of the model's cell current with a target halfway between the mean cells at trim codes 8 and 9. It sweeps every code with the blank word and the found word and gives the model's INL and DNL before and after that trim. ``make records`` takes the fitted parameters of each corner (``doc/records/model_parameters_*.txt``) and adds threshold gradients and random unit mismatch to them through the unit coordinates of ``layout/kautrim_array.tcl``. A unit's current is scaled by 1 - (gm/Id) dVt with gm/Id = 8.33 /V, each cell by the mean of its 63 units, its trim bit 3 by its 64th unit and each bit by its own units, while the three smaller trim pieces, which lie in ``kautrim_trim`` outside the array, get mismatch alone. The records are written to ``doc/records`` with the command, seed and parameters that made them.

Verification
------------

Every row of the specification and of the project's own configuration is held by ``signoff run signoff/kautrim.toml`` at tt, ss and ff, and the drawn array's own figures by ``signoff run signoff/kautrim_array.toml``. Every bench that holds the array simulates its extracted netlist. That netlist is Magic's flat extraction with wiring capacitance, less the 330 dummy units, whose every terminal is on VSS, and with the fingers of each cascode joined into one device of nf fingers as the schematic writes them (``tcl/extracted_netlist.tcl``). It holds the schematic's 2,067 devices against 2,634 in the raw extraction, so a run that holds the core carries 567 fewer device models, about 0.8 MB each. The dummies carry no current, and the joined fingers describe each cascode as the schematic does, with one mismatch draw for the whole device.

Linearity on transistors comes from segment currents at IOUT = 0.6 V and 1.2 V, by superposition. In ``trim_inl`` and ``trim_temp`` the trim search runs in Tcl on DC operating points of the analog core, bit for bit as the logic does it, and decides on the sign of the second stage's differential output, so that both stages' offsets count as they do in the macro. ``trim_sequence`` runs the production procedure on the whole macro in a transient: it holds TRIM low for 25 us, the last two clock periods of it clocked, raises it, clocks until DONE, reads the word, writes it to the FUSE pins, lowers TRIM and stops the clock. The word's readback is then made on DC points of the same mismatch sample, with the core placed first in both decks so that its draws are the same: the word drives the trim pins as the logic passes FUSE through, IOUT is held at 0.6 V and at 1.2 V through 100 Ohm, CODE steps through zero, each binary bit alone and each thermometer step as the logic decodes them, and the cell spread and that word's own INL and DNL come from those 22 currents. The same session then runs the DC search of that sample for the comparison of the words. ``trim_powerup`` runs the same procedure from a 1 us supply ramp with no initial condition, IREF and VREF present from the start, and reads its word's cell spread the same way. The FUSE path of the logic is read by the function bench (rows fuse_cells and fuse_gain).

The crossings of the specification's ranges that the three corners leave out are run outside CI by ``make crossings`` with ``crossings/kautrim_crossings.toml``, and the gain range is held at them in CI by the ``gain_crossing`` bench, which rewrites the model header to the kit's own files for each crossing. Their results, failures too, are recorded in the design notes under Crossings of the specification's ranges.
