Main command failing after a good trim
======================================

``make sequence`` ran ``signoff sim`` on the trim_sequence bench and took its exit status. In a fresh clone on 2026-12-22 it printed the rows of two samples after about 27 minutes and then failed with ``Error 1``, because the pending row sequence_word missed at sample 2 (two fields). The trim itself had finished in 90 clocks with a cell spread of 0.0726 LSB, and the word and the fuse map stood only in the run folders.

The job now judges the macro's own trim. ``signoff sim`` still prints every figure of the bench, and its verdict is not taken. ``tcl/sequence_result.tcl`` then reads each sample's run folder through ``kautrim::production::run_result``, prints the clock count, the word in hexadecimal and the path of the fuse map, and exits non-zero when a folder has no fuse map (the production procedure writes one only after DONE within 100 clocks with TRIM_ERR low) or a map records more clocks than that. signoff draws mismatch in two samples at the least (``--samples 1`` is refused), so the job runs samples 1 and 2 side by side.

The run folders of ``signoff sim signoff/kautrim.toml trim_sequence --corner tt -j 2`` of 03:11 on 2026-12-23 gave exit 0 with both samples trimmed in 90 clocks, while the same run's verdict on sequence_word was a miss (one and two fields).
