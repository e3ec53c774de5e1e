# Kautrim

Kautrim is a 10-bit current-sink DAC hard macro on SKY130 1.8 V devices. It programs a buck regulator's output by sinking 0 to 127.875 uA (LSB 125 nA) from its feedback node, and trims itself in production to hold 0.5 LSB INL. The trim is digital-assisted correction of static mismatch: a slow, accurate resistor string judges the fast current array through a comparator, and a 65-bit word that the macro writes for off-macro fuses returns on pins in normal use.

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

The array holds 15 thermometer MSB cells of 64 units and six binary bits. A unit is two series 0.7/16.8 um nfet_01v8 devices, each its own instance. Each cell and bit has one cascode and one switch pair that steers its current to IOUT or to the DUMP bus, which a follower holds near the level of IOUT in normal mode. Each MSB cell has a 4-bit trim in steps of 1/8 LSB, and the cascode bias mirror from IREF a geometric 5-bit gain trim of about 1.55 % a step.

In trim mode (TRIM high) DUMP is switched to the sense node, four string segments below VREF, and only the cell under test flows there. The comparator compares it with tap 12 of the 16-segment string, so each cell is trimmed to VREF/(16 Rseg), 8 uA at the typical corner. The logic searches the gain, then each cell, normalises the word to a mean cell code of 8, and raises DONE after 90 clocks, with TRIM_ERR when a search ended at an end code or a code was clamped. The reference manual is [doc/datasheet.rst](doc/datasheet.rst), the block designs are in [doc/design.rst](doc/design.rst), the review in [doc/design_review.rst](doc/design_review.rst), the design failures in [doc/failures](doc/failures) and earlier whole runs in [doc/run_history.md](doc/run_history.md).

## Pins

| Pin | Direction | Description |
|---|---|---|
| CODE[9:0] | in | static code |
| IREF | in | reference current, 8 uA nominal, sunk by the macro |
| VREF | in | trim string reference, 1.2 V nominal; must be present in normal mode too, where it sets the level of DUMP through a gate; loaded only in trim mode |
| CLK | in | 1 MHz, used only in trim mode |
| TRIM | in | high selects trim mode; low resets the trim logic and selects FUSE. TRIM must be low while VDD ramps, for 25 us after VDD has reached 1.7 V and for two clock periods before it rises |
| FUSE[64:0] | in | fuse word, applied in normal mode |
| IOUT | out | sink current, compliance 0.6 to 1.2 V |
| TRIM_WORD[64:0] | out | trim word, valid when DONE is high |
| DONE | out | trim finished |
| TRIM_ERR | out | a search ended at an end code or a cell code was clamped, so the word must be rejected |
| VDD, VSS | supply | 1.7 to 1.95 V |

Bits 4:0 of the word hold the gain code and bits 5+4k+3:5+4k the code of MSB cell k. Gain bit 4 and bit 3 of every cell code are stored inverted, so a blank word (all zeros) decodes to mid gain (code 16, 4.7 % above the ratio-one code 13) and every cell at code 8.

## Layout

![kautrim_array layout](doc/kautrim_array.png)

The unit array with its 21 cascodes is drawn by `layout/kautrim_array.tcl`, a Magic script over the kit's nfet_01v8 generator ([doc/layout.rst](doc/layout.rst)), each MSB cell in common centroid. `signoff/kautrim_array.toml` signs it off alone (DRC, LVS unit by unit, capacitance extraction, unit sigma), and every macro bench simulates its extraction. Its wire resistance is extracted outside CI by `make wire-resistance`: at full scale and tt the source plane drops at most 1.15 uV and a unit source 19.2 uV against the 0.1 mV budget, and the units' own wiring lowers every unit alike by 0.042 %, a gain error (`doc/records/array_wire_tt.txt`, run of 02:16 on 2026-12-23).

## Trim logic and model

The trim logic (`rtl/kautrim_ctrl.sv`) is verified in Icarus around a behavioural model of the analog part (logic_bench, nine cases against the Tcl search of `tcl/trim_search.tcl`), by a reset test of every state at six clock phases (logic_reset), and by the kit's stock OpenROAD flow, timed at ss, -40 C, 1.60 V and ff, 100 C, 1.95 V with a 5 % derate (logic_flow). The production procedure is the Tcl package `kautrim::production`, which drives TRIM and CLK through a tester interface, holds TRIM low for 25 us before the trim, fails when DONE has not risen after 100 clocks, rejects a word with TRIM_ERR and writes the fuse map (`kautrim::production::run $tester fuse_map.txt`).

`model/kautrim.va` is a static Verilog-A model of the macro in normal mode, compiled with OpenVAF. It sums each cell's current at trim code 0 and its four trim pieces, each binary bit and code 0, scales them by the gain code and gives each segment its own output conductance. Its parameters come from DC block runs of the core at the corner and sample being judged (`tcl/model_fit.tcl`). model_agree compares its end-point INL at codes 0, 64k - 1, 64k and 1023 with the same codes of the core on DC points, and model_trim runs the macro's search on the model. `make records` writes longer records on the model into `doc/records`.

## Results

The figures come from the whole `.ci/run` of commit 347260c, started at 19:42 on 2026-12-23 in a fresh clone with an empty HOME, at tt (1.8 V, 27 C), ss (1.7 V, -40 C, resistance and capacitance high) and ff (1.95 V, 125 C, low). It exited 0. `signoff/kautrim_array.toml` ended SIGNOFF PASS, and the macro's configuration SIGNOFF OPEN, with 44 of its 46 spec items passed, the two pending rows missed as listed, and its three planted faults caught. The array is the extracted layout and every other block the schematic. Each figure is the worst over the corners and samples its row names.

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| INL after trim, 16 samples, tt, extracted array | 0.5 LSB | 0.2404 | tt sample 13 (16 runs) |
| INL before trim, 16 samples, tt (stretch) | 1 LSB | 0.3326 | tt sample 8 (16 runs) |
| INL after trim, ss and ff at -40 and 125 C, words found at 27 C | 0.8 LSB | 0.2403 | ff temp=-40 sample 3 (16 runs) |
| DNL after trim, same conditions, no missing code | 0.5 LSB | 0.2294 | ff temp=-40 sample 3 (16 runs) |
| full-scale shift, IOUT 0.6 to 1.2 V, ss, extracted array | 62.5 nA | 4.7 | ss (1 run) |
| settling to 0.5 LSB, code 0 to 1023 into 2 kOhm and 10 pF, ss | 2 us | 0.1593 | ss (1 run) |
| trim sequence, whole macro, clocks | 100 | 90 | every one of 6 runs |
| cell spread after the sequence | 0.25 LSB | 0.0838 | ss sample 2 (6 runs) |
| trim after a 1 us supply ramp, TRIM 25 us after VDD at 1.7 V, TRIM_ERR | 0 runs | 0 | every one of 6 runs |
| cell spread after that trim | 0.25 LSB | 0.0859 | tt sample 1 (6 runs) |
| supply power, normal mode, full scale, tt | 0.2 mW | 0.08454 | tt (1 run) |
| code walk, whole macro with its logic, every corner | 0.5 LSB | 0.1361 | ff (3 runs) |
| bias loop phase margin | 60 deg | 65.23 | ss (3 runs) |
| model against transistors at the 32 boundary codes | 0.1 LSB | 0.0031 | tt sample 1 (6 runs) |
| comparator noise at the decision, gate line and VREF noiseless | 100 uV | 95.07 | ff (3 runs) |
| settling to 0.5 LSB, tt | 2 us | 0.1694 | tt (1 run) |
| settling to 0.5 LSB, ff | 2 us | 0.1829 | ff (1 run) |
| sequence word against the DC search (pending) | 0 fields | 4 | ss sample 1 (6 runs) |
| room below the gain target at the fast hot crossings (pending) | 4.5 % | 0.813 | tt (1 run) |

The misses stand in [signoff/pending](signoff/pending) with their reasons. gain_crossing_low is out of reach of a 5-bit geometric gain trim on this resistor after three recorded attempts.

## Run time

The run above printed 8 cores, 23 GB, a host-speed figure of 7.5 s (`tcl/host_speed.tcl`) and seven simulations at a time. It took 3,254 s of wall time and 21,027 s of CPU, with a peak of 21.7 GB in use. A run of commit 617fba7 at 18:37 (host-speed 10.1 s) gave the same spec figures in 3,359 s and 21,567 s of CPU, and the whole run of commit f00f8e7 at 04:23, before the trim after power-up was added, gave the same figures for every other row in 2,247 s and 14,149 s at a host-speed of 7.0 s. All are above the 30 minutes and 10,000 s aimed at, and on two cores the CPU of the run above alone would need 175 minutes, past CI's 120, so `ci_time` stays in the pending list. `.ci/run` prints the CPU of each bench from samples of its simulators every 5 s:

| Bench | Runs | CPU a run | CPU in all |
|---|---|---|---|
| trim_sequence | 6 | 944 to 1,050 s | 5,961 s |
| trim_powerup | 6 | 785 to 1,007 s | 5,339 s |
| trim_temp | 16 | 88 to 210 s | 2,348 s |
| trim_inl | 16 | 84 to 143 s | 1,907 s |
| function | 3 | 388 to 407 s | 1,192 s |
| model_agree | 6 | 53 to 127 s | 559 s |
| settle | 3 | 148 to 165 s | 477 s |
| planted faults, 3 in the macro's configuration and 1 in the array's | 4 | | 554 s |
| every other bench and the array's configuration | | 186 s or less | 1,709 s |

## Use

The main job, the production trim of the whole macro on transistors at the typical corner, runs with

    make sequence

It runs the production procedure on mismatch samples 1 and 2 side by side (signoff draws mismatch in two samples at the least; `SAMPLES=N` asks for more and `CORNER=ss` for another corner), prints every figure of the trim_sequence bench, and then, for each sample, the clock count, the word in hexadecimal and the path of its fuse map. It exits 0 when every sample's own trim finished (DONE within 100 clocks, TRIM_ERR low, a fuse map written), whatever the rows' verdict. The tests, which CI runs, are

    make check

which runs the tcltest suite and then `signoff run` whole on `signoff/kautrim.toml` (the macro) and `signoff/kautrim_array.toml` (the drawn array). `.ci/run` sets `JOBS`, the simulations at a time, to the host's cores or to the runs of about 3.3 GB that its memory holds, whichever is fewer.

Outside CI, `make crossings` runs each block's shortest bench and the whole trim sequence at the crossings of the specification's ranges that the three corners leave out ([doc/crossings.rst](doc/crossings.rst)), `make wire-resistance` extracts the array with wire resistance and measures its source plane, `make records` writes the model's records, `make power-runs` the supply power at 19 static codes, `make power-up` the output's settling at full scale after a supply ramp at the three corners, and `make plots` draws the datasheet's plots with gnuplot from those records and from run folders of model_agree, settle and trim_sequence (for example `make plots SETTLE_RUN=DIR`). `make layout` draws the array.

`signoff` is the project's sign-off tool and must be installed: the project needs it and does not carry it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in [signoff/pending](signoff/pending), which also lists every part of the specification that is not built yet.

## Repository

| Folder | Contents |
|---|---|
| spice | one subcircuit a file, up to the top `kautrim` |
| rtl, flow | the trim logic, its d_cosim wrapper, and the stock flow's configuration |
| benches | ngspice decks and Tcl command benches |
| tcl | measurement code, trim search, production procedure, array generator |
| tests | tcltest suites; tests/cases holds their inputs, tests/faults the planted faults |
| model, layout | the Verilog-A model; the array's Magic script |
| signoff, crossings, records | configurations, locked limits and the pending list |
| doc | datasheet, design notes, review, failures, records, plots and their script |
