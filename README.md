# Kautrim

Kautrim is a 10-bit current-sink DAC hard macro on SKY130 1.8 V devices. It programs a buck regulator's output voltage by sinking 0 to 127.875 uA (LSB 125 nA) from the regulator's feedback node, and it trims itself in production to hold 0.5 LSB INL. The trim is digital-assisted correction of static mismatch: a slow, accurate resistor string judges the fast current array through a comparator, and a 65-bit word that the macro writes for off-macro fuses returns on pins in normal use.

```
            CODE[9:0]  FUSE[64:0]  TRIM  CLK                      TRIM_WORD  DONE  TRIM_ERR
                 |          |        |     |                           ^        ^       ^
                 v          v        v     v                           |        |       |
          +---------------------------------------------------------------------------+
          | kautrim_ctrl (SystemVerilog): decoder, FUSE mux, gain and cell searches   |
          +---------------------------------------------------------------------------+
             | STEER[20:0]          | TRIM_BITS[64:0]                 ^ CMP   | SENSE_EN
             | (kit buffers)        | (kit buffers)                   |       |
             v                      v                                 |       v
  IREF -> kautrim_bias --VG/VCAS--> kautrim_array (1,023 units) + 15 kautrim_trim
             (gain trim)                    |  21 cascoded segments
                                            v
                                   21 x kautrim_switch ---------------------------> IOUT
                                            | DUMP
                                            v
  VREF -> kautrim_ladder (16-segment string, tap 12; 4-segment sense resistor) --> kautrim_comparator
```

The array holds 15 thermometer MSB cells of 64 units and six binary bits. A unit is two series 0.7/16.8 um nfet_01v8 devices, each its own instance, so that every device draws its own mismatch sample. Each cell and bit has one cascode and one differential switch pair that steers its current to IOUT or to the DUMP bus. The 64th unit of each MSB cell and three fractions of a unit (1/2, 1/4 and 1/8) always conduct and are steered either into the cell or to a bypass, which gives each cell a 4-bit trim in steps of 1/8 LSB from -1 to +7/8 LSB. The bias is a wide-swing cascode mirror from IREF with a geometric 5-bit gain trim of about 1.55 % a step, from 0.82 to 1.32 of the ratio-one code 13, so that the trim reaches the string's target at every crossing of the process, resistor, supply and temperature ranges. The array is drawn (see Layout below) and every bench that holds it simulates its extraction.

In trim mode (TRIM high) DUMP is switched to the sense node, the cell under test is steered to DUMP and all others to IOUT. The comparator compares the sense node, four string segments below VREF, with tap 12 of the 16-segment string, so each cell is trimmed to VREF/(16 Rseg), 8 uA at the typical corner. The logic searches the gain first with cell 0 at code 4, then each cell, normalises the word so that the mean cell code is 8, and raises DONE after 90 clocks of the 1 MHz clock, with TRIM_ERR when a search ended at an end code or the normalisation had to clamp a cell code. The block designs are described in [doc/design.rst](doc/design.rst), the review of the plan in [doc/design_review.rst](doc/design_review.rst), and each design failure met on the way in [doc/failures](doc/failures).

## Pins

| Pin | Direction | Description |
|---|---|---|
| CODE[9:0] | in | static code |
| IREF | in | reference current, 8 uA nominal, sunk by the macro |
| VREF | in | trim string reference, 1.2 V nominal, loaded only in trim mode |
| CLK | in | 1 MHz, used only in trim mode |
| TRIM | in | high selects trim mode; low resets the trim logic and selects FUSE. TRIM must be low while VDD ramps and for two clock periods before it rises |
| FUSE[64:0] | in | fuse word, applied in normal mode |
| IOUT | out | sink current, compliance 0.6 to 1.2 V |
| TRIM_WORD[64:0] | out | trim word, valid when DONE is high |
| DONE | out | trim finished |
| TRIM_ERR | out | a search ended at an end code or a cell code was clamped, so the word must be rejected |
| VDD, VSS | supply | 1.7 to 1.95 V |

Bits 4:0 of the word hold the gain code and bits 5+4k+3:5+4k the code of MSB cell k. Gain bit 4 and bit 3 of every cell code are stored inverted, so a blank word (all zeros) decodes to mid gain (code 16, 4.7 % above the ratio-one code 13) and every cell at code 8.

## Layout

![kautrim_array layout](doc/kautrim_array.png)

The unit array with its 21 cascodes is drawn by one Magic script, `layout/kautrim_array.tcl`, over the kit's nfet_01v8 generator (details in [doc/layout.rst](doc/layout.rst)). Its 2,046 unit devices sit in 64 columns by 16 rows inside a ring of dummies, each MSB cell spread in a common-centroid pattern about the array centre and the binary bits in mirror pairs. The cascodes stand in a column beside the array in fingers of 6.72 um. `signoff/kautrim_array.toml` signs the drawn array off by itself: DRC in the kit's KLayout deck and in Magic's full rules, LVS with every unit device matched one by one, extraction of the wiring capacitance, and the unit-current sigma over four mismatch samples on the extracted netlist. Magic's resistance extraction did not finish on this cell, so the source plane's drop is bounded by hand (5.1 uV at full scale against a budget of 0.1 mV) and the wire resistance stands as a 'tool:' row in [signoff/pending](signoff/pending).

The macro's benches simulate a netlist made from Magic's extraction, with the 330 shorted dummies left out and each cascode's fingers joined into one device, so it holds the schematic's 2,067 devices and all the extracted wiring capacitance.

## Results

All figures come from one whole `signoff run signoff/kautrim.toml` through `.ci/run`, on commit 3cf59ec in a fresh clone (2026-12-20), at tt (1.8 V, 27 C), ss (1.7 V, -40 C, resistance and capacitance high) and ff (1.95 V, 125 C, low). Every figure is from the schematic: no block is drawn yet, so nothing is extracted, and the Verilog-A model does not exist yet. Each figure is the worst over the corners and samples its row names.

| Row | Limit | Figure | Where the worst lies |
|---|---|---|---|
| INL after trim, 16 samples, tt | 0.5 LSB | 0.29 LSB | sample 2 (on the hand-written array, not the extracted one) |
| INL before trim, 16 samples, tt (stretch) | 1 LSB | 0.37 LSB | sample 6 |
| INL after trim, ss and ff at -40 and 125 C, words found at 27 C | 0.8 LSB | 0.27 LSB | ss, -40 C |
| DNL after trim, same conditions, no missing code | 0.5 LSB | 0.22 LSB | ff, -40 C |
| full-scale shift, IOUT 0.6 to 1.2 V, ss | 62.5 nA | 2.6 nA | ss (on the hand-written array) |
| settling, code 0 to 1023 into 2 kOhm and 10 pF, ss | 2 us | 0.17 us | ss |
| trim sequence length, whole macro | 100 clocks | 90 clocks | every corner and sample |
| cell spread after the sequence, through the FUSE pins | 0.25 LSB | 0.076 LSB | ff sample 1 |
| supply power, normal mode, full scale, tt | 0.2 mW | 0.063 mW | tt (0.29 mW at code 0, from the same bench) |
| code walk, whole macro with its logic | 0.5 LSB | 0.21 LSB | ff (0.13 LSB at tt) |
| phase margin of the bias loop, whole gate line | 60 deg | 64 deg | ss |

The project's own rows, from the same run:

| Row | Bound | Figure | Worst at |
|---|---|---|---|
| unit current sigma, all 1,023 units, 4 samples | 1.0 % | 0.77 % | tt |
| gate-line time constant | 0.8 us | 0.26 us | ff |
| trim-cell error 400 ns after a bit toggles | 0.0625 LSB | 0.032 LSB | ff |
| trim code step | 0.75 to 1.25 eighths | 0.80 to 1.06 eighths | ss and ff |
| gain step | 1.2 to 1.6 % | 1.37 to 1.40 % | ss and tt |
| gain range | 0.80 to 1.23 | 0.802 to 1.227 | ss |
| comparator, wrong decisions at 0.3 mV in 500 ns, ss | 0 | 0 | ss |
| comparator noise, estimated from .noise | 100 uV | 141 uV (missed, pending) | ff (92 uV at ss) |
| cells through FUSE against an asymmetric word | 0.125 LSB | 0.014 LSB | ss |
| gain through FUSE against an asymmetric word | 0.5 step | 0.11 step | ff |
| sequence word against the DC search of the same sample | 0 fields | 13 fields (missed, pending) | ff sample 1 |

The trim lowers INL in 14 of the 16 typical samples and raises it in the other two, by 0.09 LSB at most (sample 2, 0.20 to 0.29 LSB, and sample 9, 0.20 to 0.26 LSB). With a unit sigma of 0.77 % the untrimmed array already sits inside the limit at tt, and the trim's step errors and the rounding of its normalisation are of the same size as what it removes in those samples. The last two rows of the second table are misses that stand in [signoff/pending](signoff/pending) with their reasons, beside every part of the specification that is not built yet.

### Run times

The whole `.ci/run` took 3,701 s (62 min) on 8 cores with five simulations at a time, for about 300 CPU-minutes of simulation. That is over the 45 minutes aimed at. Every simulation that holds the array takes 3 to 4.5 GB, because the kit's models alone take about 3 GB for this macro, and five trim sequences at once left 3 GB of the machine's 24 GB free. The Makefile therefore runs four at a time. That setting has not been timed as a whole run, and it should take about 75 to 80 minutes. On a 2-core machine the run would take about 2.5 hours, past CI's limit.

| Bench | Runs | Time per run |
|---|---|---|
| trim_sequence | 6 | 1,005 to 1,124 s (the transient about 13 min, the DC search about 3 min) |
| trim_inl | 16 | 245 to 265 s |
| trim_temp | 16 | 220 to 260 s |
| comparator | 3 | 409 to 431 s |
| function | 3 | 290 to 314 s |
| bias_loop | 3 | 86 s at ss and ff, 866 s at tt |
| power, settle | 1 each | 80 s |
| gain_trim | 3 | 66 to 72 s |
| trim_cell | 3 | 40 to 43 s |
| compliance | 1 | 36 s |
| unit_match | 4 | 14 to 24 s |

One trim_sequence run takes about 17 minutes, over the 15 minutes planned for it. Its transient is paced by the comparator's regeneration at every falling clock edge, and a 100 ns step cap instead of 50 ns saved no time and made a close decision come out wrong, so the step was kept.


## Use

The main job, the production trim of the whole macro on transistors at the typical corner on the installed kit, runs with

    make sequence

and prints the clock count, the trim word, the cell spread measured through the FUSE pins and the comparison with the DC search of the same mismatch sample. The tests, which CI runs, are

    make check

which runs the tcltest suite and then `signoff run` whole on both configurations, `signoff/kautrim.toml` for the macro and `signoff/kautrim_array.toml` for the drawn array, six simulations at a time. `make layout` draws the array into `build/layout/kautrim_array.gds`, `make layout-plot` redraws the picture above, and `make crossings` runs each block's shortest bench and then the whole trim sequence at the crossings of the specification's ranges that the three corners leave out (ss with low resistance at -40 C and 1.7 V, ff with high resistance at 125 C and 1.7 V, and the same at 1.95 V), outside CI.

`signoff` is the project's sign-off tool and must be installed: the project needs it and does not carry it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in [signoff/pending](signoff/pending), which also lists every part of the specification that is not built yet.

## Repository

| Folder | Contents |
|---|---|
| spice | one subcircuit a file: the six leaf blocks, the analog core, the logic's SPICE connection and the top `kautrim` |
| rtl | the trim logic and its d_cosim wrapper |
| benches | ngspice decks and Tcl command benches, one for every row |
| tcl | measurement code, the trim search, the production procedure and the array generator |
| tests | tcltest suites and an Icarus bench of the logic's states; tests/cases holds inputs that the tests write or read, tests/faults the planted faults |
| signoff | the two configurations, the locked limits and the pending list |
| layout | the Magic script that draws the array, its make rules and its plot script |
| crossings | the configuration that runs the block benches at the crossings of the ranges |
| doc | design notes, the review table and the design failures |
