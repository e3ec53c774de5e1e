# Record of earlier whole runs

This record keeps the results and run times of earlier whole CI runs. Those of 2026-12-22 were moved here unchanged from the README of commit fad3f80, so their links and the sections they name are those of that README. The README gives the results of the latest whole run.

## Whole CI run of 04:23 on 2026-12-23

The whole `.ci/run` of commit f00f8e7, in a fresh clone with an empty HOME, printed 8 cores, 23 GB, a host-speed figure of 7.0 s and seven simulations at a time, and exited 0 after 2,247 s with 14,149 s of CPU in its runs and a peak of 21.7 GB in use. `signoff/kautrim_array.toml` passed (SIGNOFF PASS) and the macro's configuration ended SIGNOFF OPEN with 42 of its 44 spec items passed, the pending rows gain_crossing_low (0.813 %) and sequence_word (0 to 4 fields) missed as listed, and the three planted faults caught. It held no trim after power-up. Every spec figure it shares with the run of 18:37 that day (commit 617fba7) came out the same. Its CPU by bench, from `.ci/run`'s own table: trim_sequence 5,142 s (812 to 907 s a run), trim_temp 2,115 s, trim_inl 1,830 s, function 1,104 s, model_agree 554 s, settle 450 s, the planted faults 491 s, and every other bench and the array's configuration 1,585 s, none over 260 s a run.

## Whole CI run of 03:28 on 2026-12-23

The whole `.ci/run` of commit fe545f1, in a fresh clone with an empty HOME, printed 8 cores, 23 GB, a host-speed figure of 7.4 s and seven simulations at a time, and exited 2 after 2,688 s with 16,970 s of CPU in its runs and a peak of 21.6 GB in use. `signoff/kautrim_array.toml` passed (SIGNOFF PASS) and the macro's configuration failed (SIGNOFF FAIL, 40 of 44 spec items) on two items that were not pending:

- comparator_resolve at ss, one wrong decision (first-stage margin -9.98 mV): the DUMP follower's 0.3 pF on the sense node, beside the comparator's earlier reset release, left the first decision after a whole-cell step wrong. The follower now reaches DUMP through a switch that opens in trim mode.
- model_agreement, an error: both samples at ss printed 0.0004 LSB, so signoff could not see mismatch act. The bench now prints six digits.

The pending rows gain_crossing_low (0.752 %) and sequence_word (0 to 10 fields, 10 at ff sample 2) missed as listed, and the three planted faults were caught. Its CPU by bench, from `.ci/run`'s own table: trim_sequence 5,477 s (853 to 965 s a run), trim_temp 3,435 s, trim_inl 2,570 s, function 1,205 s, model_agree 577 s, settle 495 s, the planted faults about 580 s, and every other bench under 300 s.

## Results of the whole CI run of 19:24 on 2026-12-22

All figures below come from the whole `.ci/run` of commit e47d2c7 in a fresh clone with an empty HOME, started at 19:24 on 2026-12-22 (see Run time), at tt (1.8 V, 27 C), ss (1.7 V, -40 C, resistance and capacitance high) and ff (1.95 V, 125 C, low). It passed (exit 0). `signoff/kautrim_array.toml` passed whole in it (SIGNOFF PASS), and the macro's configuration ended SIGNOFF OPEN, with 42 of its 44 spec items passed, the two that failed (gain_crossing_low and sequence_word) in the pending list, and its three planted faults caught by their rows: trim_pieces_swapped by trim_step_high (1.99 to 2.05 eighths), cell_search_inverted by logic_bench (7 failures) and bit5_unit_missing by model_inl_trim (0.94 to 1.02 LSB). A run of commit c56b992 at 18:15 gave every spec figure the same, item by item, and then exited 2 on a line of `.ci/run` that printed the CPU time, which e47d2c7 mends. Every figure on the array is from the extracted layout, every other block is the schematic, and the two model rows are from the Verilog-A model fitted in each run (see Model). Each figure is the worst over the corners and samples its row names, as signoff's own table of that run gives it. That table calls every row "met on the schematic"; the netlist its runs simulated holds the extracted array (read after the run in the cells file of a trim_inl run folder, with its 9,682 capacitor lines), so the array rows are on the extraction as the specification asks, and signoff's wording is left as printed.

| Row | Limit | Figure | Where the worst lies |
|---|---|---|---|
| INL after trim, 16 samples, tt, extracted array | 0.5 LSB | 0.219 LSB | tt sample 13 (16 runs) |
| INL before trim, 16 samples, tt (stretch) | 1 LSB | 0.333 LSB | tt sample 8 (16 runs) |
| INL after trim, ss and ff at -40 and 125 C, words found at 27 C | 0.8 LSB | 0.206 LSB | ss temp -40 sample 4 (16 runs) |
| DNL after trim, same conditions, no missing code | 0.5 LSB | 0.212 LSB | ss temp -40 sample 3 (16 runs) |
| full-scale shift, IOUT 0.6 to 1.2 V, ss, extracted array | 62.5 nA | 4.1 nA | ss (1 run) |
| settling, code 0 to 1023 into 2 kOhm and 10 pF, ss | 2 us | 0.174 us | ss (1 run) |
| trim sequence length, whole macro | 100 clocks | 90 clocks | every one of the 6 runs |
| cell spread after the sequence, through the FUSE pins | 0.25 LSB | 0.0726 LSB | tt sample 2 (6 runs) |
| supply power, normal mode, full scale, tt | 0.2 mW | 0.0845 mW | tt (1 run; 0.323 mW at code 0) |
| code walk, whole macro with its logic, tt | 0.5 LSB | 0.109 LSB | tt (1 run) |
| code walk, whole macro with its logic, every corner | 0.5 LSB | 0.151 LSB | ff (3 runs) |
| phase margin of the bias loop, whole gate line | 60 deg | 65.2 deg | ss (3 runs) |
| model against transistors, end-point INL at the 32 boundary codes | 0.1 LSB | 0.0451 LSB | ss sample 1 (6 runs) |

The project's own rows, from the same run:

| Row | Bound | Figure | Worst at |
|---|---|---|---|
| unit current sigma, all 1,023 units, 4 samples, tt | 1.0 % | 0.753 % | tt sample 4 (4 runs) |
| settling, code 0 to 1023, tt | 2 us | 0.212 us | tt (1 run) |
| settling, code 0 to 1023, ff | 2 us | 1.669 us | ff (1 run) |
| gate-line time constant | 0.8 us | 0.244 us | ff (3 runs) |
| trim-cell error 400 ns after a bit toggles | 0.0625 LSB | 0.0289 LSB | ff (3 runs) |
| trim code step, smallest | 0.75 eighths | 0.811 eighths | ss (3 runs) |
| trim code step, largest | 1.25 eighths | 1.044 eighths | ss (3 runs) |
| gain step, smallest | 1.2 % | 1.523 % | ss (3 runs) |
| gain step, largest | 1.6 % | 1.568 % | ff (3 runs) |
| gain at code 0 against code 16 | 0.805 | 0.784 | ss (3 runs) |
| gain at code 31 against code 16 | 1.25 | 1.255 | ss (3 runs) |
| room below the target at the fast hot crossings | 4.5 % | 0.821 % (unmet, pending) | 1.95 V (1 run) |
| room above the target at the slow cold crossing | 4.5 % | 5.22 % | 1 run |
| sense resistor's current against the cell's own, trim mode, ff, 125 C, 1.7 and 1.95 V | 1 % | 0.0003 % | ff, 1.95 V (2 runs) |
| comparator, wrong decisions at 0.3 mV in 500 ns, ss, on the core | 0 | 0 | ss (1 run) |
| comparator noise, estimated from .noise | 100 uV | 84.8 uV | ff |
| comparator latch offset referred to the input, sigma, 8 samples, tt | 0.15 mV | 0.069 mV | tt, sigma of 8 samples |
| comparator input offset, three sigma, 8 samples, tt | 3 mV | 1.40 mV | tt, three sigma of 8 samples |
| supply current at code 0 from power-up against code 0 after full scale | 1 uA | 0.0026 uA | ff (3 runs) |
| cells through FUSE against an asymmetric word | 0.125 LSB | 0.014 LSB | ss (3 runs) |
| gain through FUSE against an asymmetric word | 0.5 step | 0.291 steps | tt (3 runs) |
| INL of the sequence's own word through FUSE | 0.5 LSB | 0.194 LSB | ss sample 1 (6 runs) |
| DNL of the sequence's own word through FUSE | 0.5 LSB | 0.206 LSB | ss sample 1 (6 runs) |
| model's INL after its own trim, every code | 0.5 LSB | 0.184 LSB | ss sample 2 (6 runs) |
| sequence word against the DC search of the same sample | 0 fields | 5 fields (unmet, pending) | ff sample 2 (6 runs, 4 of them above 0) |

Every field in which the sequence and the DC search differed lies one code apart, and in 11 of the 12 the sequence's code is the higher one (tt sample 2: 2 fields, ss samples 1 and 2: 1 and 4, ff sample 2: 5). The misses and the parts of the specification that are not built stand in [signoff/pending](signoff/pending) with their reasons. The row gain_crossing_low passed at 6.2 % before the sense node's leak was mended, and only because of it. Three recorded attempts on the gain range left its two margins at about 6 % together, so it is out of reach of a 5-bit geometric trim on this resistor (failure note on the gain range at the crossings). Magic's resistance extraction of the array did not finish, which stands there as a 'tool:' row.

Against the whole run of 04:58 that day, before the cascode bias, the comparator's state and the ladder were mended, the code walks on nominal devices fell from 0.159 to 0.109 LSB at tt and from 0.301 to 0.151 LSB at the worst corner. Both read the output a fixed time after each code, so this is most likely the slow creep of the former VCAS, which was not checked further. The figures over mismatch samples moved as well (INL after trim over 16 samples from 0.254 to 0.219 LSB), but the new devices lengthen the list of instances to which a sample's draws are dealt, which may give other draws to the old devices (not checked), so those figures are not compared sample by sample. The full-scale power at tt rose from 0.065 to 0.0845 mW and the code-0 power from 0.303 to 0.323 mW, because the twelve VCAS stacks draw 11 uA.

## Run time and memory of the runs of 2026-12-22

The last whole `.ci/run`, of commit c00b129 in a fresh clone with an empty HOME, started at 20:46 on 2026-12-22 and exited 0 after 4,112 s (69 minutes), with 26,118 s of CPU in its runs and a peak of 22.1 GB in use. The developers' host-speed figure (the fixed deck of 1,023 units) read 7.2 s at its start, and `.ci/run`'s own deck gave 7.2 s too. Its spec figures equal, item by item, those of the run of 19:24 described below, and the commits after c00b129 change only this section. Scaled by the host-speed figure it would take about 154 minutes at the slowest reading of this host (16.2 s). It was a fifth slower than the run of 19:24 at almost the same host-speed figure (a trim sequence 1,964 to 2,057 s of CPU, a model_agree transient 461 to 522 s, read from each ngspice process every 20 s). Every bench's `minutes` is still at least 2.5 times its longest run in it (a trim sequence, DC search included, under 40 minutes against 240).

The whole `.ci/run` of commit e47d2c7 started at 19:24 on 2026-12-22 in a fresh clone with an empty HOME and exited 0. It printed 8 cores, 23 GB of memory, a host-speed figure of 6.8 s (`tcl/host_speed.tcl`, one operating point of 1,023 two-device units, the deck the developers time their hosts with) and seven simulations at a time, and at its end a wall time of 3,292 s (55 minutes), 21,202 s of CPU in its runs and a peak of 22.2 GB of memory in use. Nothing else ran on the host during it. Its three planted faults were caught by their rows in 213 s, and its spec figures equal, item by item, those of the run of commit c56b992 at 18:15.

`make all`, the tests and signoff's extraction of the array took the first 3 minutes. The 32 DC runs of trim_inl and trim_temp ran seven at a time first, because signoff starts runs in the order of the rows and the locked file's rows come first, and the array's configuration ran beside them. The six trim sequences ran from about 19:35 to 20:04, at 1,564 to 1,642 s of CPU each, while the seventh slot took the function bench and the short benches. The six model_agree runs followed from about 20:01 to 20:12 (364 to 407 s of CPU each), then the logic's flow, the block benches and the model_trim runs. The macro's spec check ended after 3,022 s.

| Bench | Runs | CPU time per run | Peak memory |
|---|---|---|---|
| trim_sequence | 6 | 1,564 to 1,642 s | 3.01 GB |
| model_agree, whole-macro transient | 6 | 364 to 407 s | 3.00 GB |
| function | 3 | 328 to 413 s | 3.00 GB |
| DC runs of trim_inl, trim_temp, model fits and the sequences' own searches | 59 sampled | 3 to 159 s, 4,571 s in all | 2.79 GB |
| settle | 3 | 126 to 133 s | 3.00 GB |
| power | 3 | 105 to 126 s | 3.00 GB |
| comparator | 1 | 148 s | 2.61 GB |
| trim_cell, three of them in the planted fault's copy | 6 | 26 to 38 s | 2.62 GB |
| bias_loop | 3 | 32 to 35 s | 2.61 GB |
| gain_trim | 3 | 15 to 41 s | 2.46 GB |
| compliance | 1 | 46 s | 3.00 GB |
| comparator_offset | 10 sampled | 1 to 19 s | 0.07 GB |

The CPU times come from each ngspice process, sampled every 20 s, so runs shorter than that are partly missed. Against the run of 04:58 that day (105 minutes at a host-speed figure of 8.2 s), a trim sequence took half the CPU (3,077 to 3,645 s then), and so did a model_agree transient (954 to 995 s) and a function run (655 to 678 s), in the same benches. The host was faster by about a fifth, and the rest came with the mended circuits (the bias, the comparator's state and the ladder); which of them cut the timepoints was not examined.

Scaled by the host-speed figure, this run would take about 130 minutes at the slowest reading of this host (16.2 s), and on a host of two cores the 21,202 s of CPU alone need about three hours, so CI's time is not met at every host and ci_time stays in the pending list. Each bench's `minutes` in `signoff/kautrim.toml` is at least 2.5 times its longest wall time in the run of 04:58, which was slower than this one.

## Logic flow and model runs of 2026-12-22

The analog model of the logic bench gives each cell 64 units plus its own error, a trim step of 1/8 unit, geometric gain steps of 1.55 %, and a comparator that decides on the falling clock edge with an offset and, in one case, Gaussian noise from a fixed seed. In the noisy case each field may differ by one code from the search without noise. The flow's slow library lies at 1.60 V, below the macro's 1.7 V, and at -40 C, where these cells are slower at that supply; its fast one lies at 1.95 V and 100 C, where they are fastest and hold is tightest. The flow took about 7 minutes in that CI run (host-speed 6.8 s at its start), 17.2 minutes in the run of 04:58 (8.2 s), 14.9 minutes in the run of 00:01 (9.2 s) and 15.5 minutes in a `signoff sim` run at 21:55 on 2026-12-21 (host-speed 12.4 s), most of it in pin access and detailed routing. In the CI run of 22:24 on 2026-12-21, with the fast library at -40 C, the hold slack was 0.105 ns.

Both benches ran in the whole CI run of 19:24 on 2026-12-22 described under Results, two mismatch samples at each corner (worst of the two):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| model against transistors, largest end-point INL difference at the 32 boundary codes (model_agreement) | 0.1 LSB | 0.020 LSB | 0.045 LSB | 0.012 LSB |
| model's INL after its own trim, every code (model_inl_trim) | 0.5 LSB | 0.171 LSB | 0.184 LSB | 0.178 LSB |
| model's INL with the blank word, every code (printed) | | 0.233 LSB | 0.266 LSB | 0.203 LSB |
| model's DNL after its own trim, every code (printed) | | 0.139 LSB | 0.135 LSB | 0.123 LSB |

A model_agree run took 364 to 407 s of CPU in that run, most of it the whole macro's transient, and a model_trim run under a minute. The planted fault bit5_unit_missing leaves the last unit of bit 5 out of the array generator and its netlist and draws a shorted dummy in its place in the layout, so the extracted array that the benches simulate lacks it too. In the same CI run the row model_inl_trim caught it at 0.94 to 1.02 LSB in all six runs.

The records of 03:52 to 03:53 on 2026-12-22 (`make records` on the nominal fits of the model_trim runs named in each parameters file, one process, 83 s in all at a host-speed figure of 10.3 s read a few minutes before) give the figures below. They were fitted on the circuits before the cascode bias, comparator and ladder were mended that evening, and they have not been made again since.
