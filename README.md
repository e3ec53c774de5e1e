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

In trim mode (TRIM high) DUMP is switched to the sense node, the cell under test is steered to DUMP and all others to IOUT. The comparator compares the sense node, four string segments below VREF, with tap 12 of the 16-segment string, so each cell is trimmed to VREF/(16 Rseg), 8 uA at the typical corner. The logic searches the gain first with cell 0 at code 4, then each cell, normalises the word so that the mean cell code is 8, and raises DONE after 90 clocks of the 1 MHz clock, with TRIM_ERR when a search ended at an end code or the normalisation had to clamp a cell code. The macro's reference manual is [doc/datasheet.rst](doc/datasheet.rst). The block designs are described in [doc/design.rst](doc/design.rst), the review of the plan in [doc/design_review.rst](doc/design_review.rst), and each design failure met on the way in [doc/failures](doc/failures).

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

## Trim logic

The trim logic (`rtl/kautrim_ctrl.sv`) is verified on its own in Icarus, around a behavioural model of the analog part, and taken through the kit's stock OpenROAD flow. Its figures below come from the whole CI run of 04:58 on 2026-12-22 described under Results, and equal those of the run of 00:01 that day.

| Bench | What it does | Figure |
|---|---|---|
| logic_bench | nine cases of cell mismatch, comparator offset and seeded noise (tests/cases/logic_cases.txt), each compared with the Tcl search of `tcl/trim_search.tcl` on the same analog model: searches that end at each end code of the gain and of a cell, a normalisation that clamps (14 cells at code 5, one at 14), blank and all-ones fuse words, DONE at clock 90, the word returned through FUSE, and TRIM dropped inside each state | 85 checks, 0 failures |
| logic_reset | every state, the two outside the sequence too, forced at power-up with TRIM coming up low, and TRIM dropped and raised again in every state, each at six phases of CLK (114 runs) | 0 unknown output bits after reset (row logic_reset), 0 runs with DONE at a clock other than 90 or with a word other than the searched one (row logic_reset_done), 0 runs that left normal mode while TRIM was low (row logic_reset_normal) |
| logic_flow | synthesis with read_slang, floorplan, placement, clock tree and routing on sky130hd at one thread, then timing of the routed design with its extracted wires at ss, -40 C, 1.60 V and ff, 100 C, 1.95 V with a 5 % derate | setup slack 597.18 ns, hold slack 0.112 ns, 0 route violations |

The analog model of the logic bench gives each cell 64 units plus its own error, a trim step of 1/8 unit, geometric gain steps of 1.55 %, and a comparator that decides on the falling clock edge with an offset and, in one case, Gaussian noise from a fixed seed. In the noisy case each field may differ by one code from the search without noise. The flow's slow library lies at 1.60 V, below the macro's 1.7 V, and at -40 C, where these cells are slower at that supply; its fast one lies at 1.95 V and 100 C, where they are fastest and hold is tightest. The flow took 17.2 minutes in that CI run (host-speed 8.2 s just before it), 14.9 minutes in the run of 00:01 (9.2 s) and 15.5 minutes in a `signoff sim` run at 21:55 on 2026-12-21 (host-speed 12.4 s), most of it in pin access and detailed routing. In the CI run of 22:24 on 2026-12-21, with the fast library at -40 C, the hold slack was 0.105 ns.

The production procedure is the Tcl package `kautrim::production` in `tcl/`. It drives TRIM and CLK through a tester interface (the ngspice session of `tcl/ngspice_tester.tcl` in the trim_sequence bench), fails when DONE has not risen after 100 clocks, rejects a word with TRIM_ERR, writes the fuse map, and stops with an error and no map on a pin or word that the tester garbles or does not return:

    lappend auto_path tcl
    package require kautrim::production
    kautrim::production::run $tester fuse_map.txt

## Model

`model/kautrim.va` is a static Verilog-A model of the macro in normal mode, compiled by `make model` with OpenVAF into `build/model/kautrim.osdi` and loaded in ngspice with `pre_osdi`. Its ports are IOUT, VDD, VSS, CODE0 to CODE9 and FUSE0 to FUSE64, and a pin reads high above half of VDD. It sums the current of each thermometer cell (its current at trim code 0 plus its four trim pieces), of each binary bit and of code 0, scales them by the gain code, and gives each segment its own output conductance. Its parameters come from DC block runs of the analog core at the corner and mismatch sample being judged, so every bench that uses it fits it first (`tcl/model_fit.tcl`, described in [doc/design.rst](doc/design.rst)).

| Bench | What it does | Figure |
|---|---|---|
| model_agree | fits the model, sweeps it over every code with the fitting word, and measures the whole macro with the same word through FUSE at codes 0, 64k - 1, 64k and 1023 with IOUT at 0.6 and 1.2 V | largest difference of the end-point INL at those codes (row model_agreement) |
| model_trim | fits the model, runs the macro's search on it against a target halfway between trim codes 8 and 9, and sweeps every code with the blank and the found word | the model's INL and DNL before and after that trim (project row model_inl_trim) |

Both benches ran with `signoff sim` on the commit that added them, two mismatch samples at each corner, between 04:02 and 04:50 on 2026-12-22 (host-speed 10.3 s at 03:50, with four to six simulations at a time on the host):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| model against transistors, largest end-point INL difference at the 32 boundary codes (model_agreement) | 0.1 LSB | 0.025 LSB | 0.028 LSB | 0.055 LSB |
| model's INL after its own trim, every code (model_inl_trim) | 0.5 LSB | 0.156 LSB | 0.182 LSB | 0.129 LSB |
| model's INL with the blank word, every code (printed) | | 0.295 LSB | 0.338 LSB | 0.254 LSB |
| model's DNL after its own trim, every code (printed) | | 0.134 LSB | 0.144 LSB | 0.104 LSB |

A model_agree run took 15 to 16.5 minutes of wall time (27 to 29 minutes of CPU for the two samples of a corner), of which about 3.5 minutes are the DC block runs and the rest the whole macro's transient, and a model_trim run 2 to 3.5 minutes. The planted fault bit5_unit_missing leaves the last unit of bit 5 out of the array's schematic. On that copy the model's INL after trim is 0.967 LSB at tt with no mismatch, against 0.003 LSB on the clean schematic, both through `tests/model_check.tcl` on 2026-12-22.

Longer records run on the model outside CI. `make records` reads the fitted parameters of each corner in `doc/records/model_parameters_*.txt` (made by `benches/model_parameters.tcl` from the log of a model_trim run, which each file names) and writes to `doc/records` the INL and DNL before and after trim over 64 samples of random unit mismatch (0.8 % sigma, seeds 1 to 64), against a linear and a quadratic threshold gradient of up to 8 mV across the array, and against IOUT, with the command, seeds and parameters in each file's header. The unit positions come from `layout/kautrim_array.tcl`.

The records of 03:52 to 03:53 on 2026-12-22 (`make records` on the nominal fits of the model_trim runs named in each parameters file, one process, 83 s in all at a host-speed figure of 10.3 s read a few minutes before) give:

| Record | tt | ss | ff |
|---|---|---|---|
| INL before trim, worst of 64 samples | 0.498 LSB | 0.497 LSB | 0.497 LSB |
| INL after trim, worst of 64 samples | 0.236 LSB | 0.233 LSB | 0.239 LSB |
| DNL after trim, worst of 64 samples | 0.215 LSB | 0.212 LSB | 0.208 LSB |
| samples above 0.5 LSB after trim, or rejected | 0 | 0 | 0 |
| INL with an 8 mV linear gradient, before and after trim | 0.012 LSB | 0.011 LSB | 0.017 LSB |
| INL with an 8 mV quadratic gradient, before and after trim | 0.094 LSB | 0.095 LSB | 0.090 LSB |
| INL after trim of sample 1, IOUT 0.6 to 1.2 V | 0.212 LSB | 0.220 LSB | 0.204 LSB |

Every corner uses the same unit sigma (0.8 %, a little above the 0.769 % that unit_match gives at tt in the worst of its four samples) and gm/Id (8.33 /V, from the unit's 0.24 V overdrive at 27 C), so the records differ between corners only by the fitted currents, pieces, gain step and conductances. The common-centroid placement leaves a linear gradient almost without effect, and a quadratic one moves only the binary bits against the cells, which the trim cannot correct, so the trim changes neither figure. The trim halves the worst INL of random mismatch.

## Results

All figures below come from one whole `.ci/run` in a fresh clone of commit b4f4e23 with an empty HOME, started at 04:58 on 2026-12-22, at tt (1.8 V, 27 C), ss (1.7 V, -40 C, resistance and capacitance high) and ff (1.95 V, 125 C, low). It passed (exit 0) in 105 minutes. `signoff/kautrim_array.toml` passed whole in it (SIGNOFF PASS), and the macro's configuration ended SIGNOFF OPEN: its spec check passed 39 of 40 items, the one that failed (sequence_word) is in the pending list, and the three planted faults of the configuration were caught. Every figure on the array is from the extracted layout, every other block is the schematic, and the two model rows are from the Verilog-A model fitted in each run (see Model). Each figure is the worst over the corners and samples its row names, as signoff's own table of that run gives it. That table calls every row "met on the schematic"; the netlist its runs simulated holds the extracted array (2,067 devices with Magic's net names and 9,679 wiring capacitors, read in the cells file of a trim_inl run folder in the run of 16:39 on 2026-12-21), so the array rows are on the extraction as the specification asks, and signoff's wording is left as printed. Every figure of the transistor rows is the same, to the digits below, as in the whole run of 00:01 on 2026-12-22 (commit e9f2886), and the model rows are the same as in the `signoff sim` runs under Model.

| Row | Limit | Figure | Where the worst lies |
|---|---|---|---|
| INL after trim, 16 samples, tt, extracted array | 0.5 LSB | 0.254 LSB | tt sample 1 (16 runs) |
| INL before trim, 16 samples, tt (stretch) | 1 LSB | 0.305 LSB | tt sample 2 (16 runs) |
| INL after trim, ss and ff at -40 and 125 C, words found at 27 C | 0.8 LSB | 0.202 LSB | ss temp -40 sample 2 (16 runs) |
| DNL after trim, same conditions, no missing code | 0.5 LSB | 0.180 LSB | ss temp -40 sample 3 (16 runs) |
| full-scale shift, IOUT 0.6 to 1.2 V, ss, extracted array | 62.5 nA | 1.80 nA | ss (1 run) |
| settling, code 0 to 1023 into 2 kOhm and 10 pF, ss | 2 us | 0.194 us | ss (1 run) |
| trim sequence length, whole macro | 100 clocks | 90 clocks | every one of the 6 runs |
| cell spread after the sequence, through the FUSE pins | 0.25 LSB | 0.0685 LSB | tt sample 1 (6 runs) |
| supply power, normal mode, full scale, tt | 0.2 mW | 0.065 mW | tt (1 run; 0.303 mW at code 0) |
| code walk, whole macro with its logic, tt | 0.5 LSB | 0.159 LSB | tt (1 run) |
| code walk, whole macro with its logic, every corner | 0.5 LSB | 0.301 LSB | ff (3 runs) |
| phase margin of the bias loop, whole gate line | 60 deg | 65.8 deg | ss (3 runs) |
| model against transistors, end-point INL at the 32 boundary codes | 0.1 LSB | 0.0548 LSB | ff sample 1 (6 runs) |

The project's own rows, from the same run:

| Row | Bound | Figure | Worst at |
|---|---|---|---|
| unit current sigma, all 1,023 units, 4 samples, tt | 1.0 % | 0.769 % | tt sample 1 (4 runs) |
| gate-line time constant | 0.8 us | 0.249 us | ff (3 runs) |
| trim-cell error 400 ns after a bit toggles | 0.0625 LSB | 0.0309 LSB | ff (3 runs) |
| trim code step, smallest | 0.75 eighths | 0.812 eighths | ss (3 runs) |
| trim code step, largest | 1.25 eighths | 1.059 eighths | ff (3 runs) |
| gain step, smallest | 1.2 % | 1.523 % | ss (3 runs) |
| gain step, largest | 1.6 % | 1.568 % | ff (3 runs) |
| gain at code 0 against code 16 | 0.805 | 0.784 | ss (3 runs) |
| gain at code 31 against code 16 | 1.25 | 1.255 | ss (3 runs) |
| room below the target at the fast hot crossings | 4.5 % | 6.15 % | 1 run |
| room above the target at the slow cold crossing | 4.5 % | 5.22 % | 1 run |
| comparator, wrong decisions at 0.3 mV in 500 ns, ss, on the core | 0 | 0 | ss (1 run) |
| comparator noise, estimated from .noise | 100 uV | 84.8 uV | ff |
| comparator latch offset referred to the input, sigma, 8 samples, tt | 0.15 mV | 0.069 mV | tt, sigma of 8 samples |
| comparator input offset, three sigma, 8 samples, tt | 3 mV | 1.40 mV | tt, three sigma of 8 samples |
| cells through FUSE against an asymmetric word | 0.125 LSB | 0.034 LSB | ff (3 runs) |
| gain through FUSE against an asymmetric word | 0.5 step | 0.264 steps | tt (3 runs) |
| INL of the sequence's own word through FUSE | 0.5 LSB | 0.263 LSB | tt sample 1 (6 runs) |
| DNL of the sequence's own word through FUSE | 0.5 LSB | 0.198 LSB | ff sample 1 (6 runs) |
| model's INL after its own trim, every code | 0.5 LSB | 0.182 LSB | ss sample 1 (6 runs) |
| sequence word against the DC search of the same sample | 0 fields | 2 fields (unmet, pending) | tt sample 2 (6 runs, 4 of them above 0) |

The trim raises INL in one of the 16 typical samples (sample 4, 0.195 to 0.196 LSB) and lowers it in the other fifteen. The misses and the parts of the specification that are not built stand in [signoff/pending](signoff/pending) with their reasons. Two findings of this work are open there as well: at ff and 125 C the sense node leaks, so the trim aims the cells and the gain 4.5 to 7.4 % high there, and Magic's resistance extraction of the array did not finish.

### Run time and memory

This host's `../shared/tools/host-speed` figure was 8.2 s just before the whole `.ci/run` of commit b4f4e23 that started at 04:58 on 2026-12-22 (7.9 to 16.2 s in readings of the last two days), in a fresh clone with an empty HOME. It printed a wall time of 6,321 s, 105 minutes, against the 100 aimed at on a slow host and CI's limit of 120. Nothing else ran on the host during it. The wall times below are from that run, sampled every 20 s for each ngspice run's CPU time and peak memory, and from its run folders for the three logic benches.

`make all`, the tests and signoff's extraction of the array took the first 2 minutes. The 32 DC runs of trim_inl and trim_temp ran seven at a time first, and the array's configuration ran beside them and passed. The six trim sequences started at about 05:17 and ended by 06:25, at 3,077 to 3,645 s of CPU each, while the seventh slot took the function bench and the short benches. The six model_agree runs then ran side by side from about 06:20 to 06:38, the logic's flow from 06:23 to 06:40, and the model_trim runs last. The macro's spec check ended after 6,058 s and its three planted faults took 183 s more.

The model's two benches added about 105 CPU-minutes to the run of 00:01 on 2026-12-22 (commit e9f2886, 90 minutes at a host-speed figure of 9.2 s), and they run late, after the sequences. CI's own run of the landing before (commit 0e20386) passed in 5,019 s. Scaled by the host-speed figure alone, this run would take about 210 minutes at the slow end of this host's readings (16.2 s), so the time aimed at is not met, and ci_time stays in the pending list.

Memory peaked at 22.4 GB used at 05:04, during the DC runs, and the 16 GB swap file that `.ci/run` makes was not touched. Each bench's `minutes` in `signoff/kautrim.toml` is at least 2.5 times its longest wall time in this run, the flow's 45 minutes being the closest at 2.6 times its 17.2 minutes.

| Bench | Runs | CPU time per run | Longest wall time | Peak memory |
|---|---|---|---|---|
| trim_sequence | 6 | 3,077 to 3,645 s | 61.2 min | 3.13 GB |
| logic_flow | 1 | (OpenROAD, not sampled) | 17.2 min | not sampled |
| model_agree | 6 | 954 to 995 s | 16.6 min | 3.12 GB |
| function | 3 | 655 to 678 s | 11.2 min | 3.11 GB |
| trim_temp | 16 | 199 to 449 s | 7.5 min | 2.89 GB |
| comparator | 1 | 394 s | 6.4 min | 2.71 GB |
| settle | 1 | 354 s | 5.8 min | 3.11 GB |
| trim_inl | 16 | 162 to 273 s | 4.4 min | 2.80 GB |
| power | 1 | 221 s | 3.4 min | 3.11 GB |
| model_trim | 6 | 43 to 101 s | 1.7 min | 2.80 GB |
| gain_trim | 3 | 70 to 108 s | 1.7 min | 2.55 GB |
| trim_cell | 3 | 92 to 114 s | 1.7 min | 2.71 GB |
| compliance | 1 | 118 s | 1.7 min | 3.11 GB |
| bias_loop | 3 | 56 to 69 s | 1.0 min | 2.71 GB |
| unit_match | 4 | 31 to 54 s | 0.7 min | 2.70 GB |
| comparator_offset | 11 | 27 to 47 s | 0.7 min | 0.08 GB |
| gain_crossing | 1 (three crossings, one simulation each) | 7 to 14 s a simulation | under 0.1 min for the three | 2.93 GB |
| logic_reset | 1 | (Icarus, not sampled) | 0.3 min | not sampled |
| logic_bench | 1 | (Icarus, not sampled) | 0.1 min | not sampled |
| array_match (array configuration) | 3 sampled | 2 to 25 s | 0.3 min | 2.41 GB |

The wall times run from the first to the last sample of a run's simulations, so they leave out up to 20 s at each end; those of the three logic benches run from the first to the last file of their run folders.

## Use

The main job, the production trim of the whole macro on transistors at the typical corner on the installed kit, runs with

    make sequence

and prints the clock count, the trim word, the cell spread and the INL and DNL of that word measured through the FUSE pins, and the comparison with the DC search of the same mismatch sample. The tests, which CI runs, are

    make check

which runs the tcltest suite and then `signoff run` whole on both configurations, `signoff/kautrim.toml` for the macro and `signoff/kautrim_array.toml` for the drawn array, seven simulations at a time. `make layout` draws the array into `build/layout/kautrim_array.gds`, `make layout-plot` redraws the picture above, and `make crossings` runs each block's shortest bench and then the whole trim sequence at the crossings of the specification's ranges that the three corners leave out (ss with low resistance at -40 C and 1.7 V, ff with high resistance at 125 C and 1.7 V, and the same at 1.95 V), outside CI. The results of its run of 2026-12-21, failures too, are in [doc/crossings.rst](doc/crossings.rst): every block figure meets its row there except the settling of the 0 to 1023 step at ff, 1.95 V, 125 C and high resistance (2.36 us, against the 2 us that the specification sets at the slow corner), and the comparator's SR latch was found with no defined state in normal mode; both are in the pending list.

`make model` compiles the Verilog-A model, `make records` writes the model's records into `doc/records` (about half a minute a corner) and `make plots` draws the datasheet's plots with gnuplot, for example `make plots AGREE_RUN=DIR SETTLE_RUN=DIR SEQUENCE_RUN=DIR` with run folders of model_agree, settle and trim_sequence at tt from `signoff sim`. `make power-runs` runs the power_code bench of `records/kautrim_records.toml` once at each of 19 static codes at tt for the power plot (`make plots POWER_RUNS=build/records/power/spec/power_code`). The records and plots are made outside CI, and gnuplot is needed only for the plots and their tests.

`signoff` is the project's sign-off tool and must be installed: the project needs it and does not carry it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in [signoff/pending](signoff/pending), which also lists every part of the specification that is not built yet.

## Repository

| Folder | Contents |
|---|---|
| spice | one subcircuit a file: the six leaf blocks, the analog core, the logic's SPICE connection and the top `kautrim` |
| rtl | the trim logic and its d_cosim wrapper |
| flow | the stock OpenROAD flow's configuration and constraints for the trim logic |
| benches | ngspice decks and Tcl command benches, one for every row |
| tcl | measurement code, the trim search, the production procedure (package `kautrim::production`), the logic bench's runner and the array generator |
| tests | tcltest suites and an Icarus bench of the logic's states; tests/cases holds inputs that the tests write or read, tests/faults the planted faults |
| model | the Verilog-A model |
| signoff | the two configurations, the locked limits and the pending list |
| layout | the Magic script that draws the array, its make rules and its plot script |
| crossings | the configuration that runs the block benches at the crossings of the ranges |
| records | the configuration of the benches that feed the datasheet's curves outside CI |
| doc | the datasheet, design notes, the review table, the design failures, the model's records (doc/records), the datasheet's plots (doc/plots) and their script |
