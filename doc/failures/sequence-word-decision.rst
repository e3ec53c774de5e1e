Sequence word against the DC search
===================================

The DC search that the trim_inl, trim_temp and model benches run decided on the sign of the comparator's first stage, while the macro decides with the whole comparator 500 ns after each rising edge. A cell whose threshold lay within about 0.1 mV of a code boundary could land one code apart, and in the whole CI run of 19:24 on 2026-12-22 the sequence word differed from the DC search of the same sample in 0 to 5 fields, every one by one code.

The DC search now reads the second stage's sign, so the second stage's own offset, divided by the first stage's gain at the input, counts as it does in the macro. With the comparator as it was before its reset and noise were mended, a DC search of tt sample 2 run outside signoff on 2026-12-23 gave one differing field against the sequence's word where the first stage's sign gave two. With the mended comparator the trim_sequence run of 03:11 that day gave one and two fields at tt samples 1 and 2.

The latch's own offset is still left out. Reading it needs the latch in a transient, and a transient of the core in the same session costs about as much as the search itself for each trial of a bisection, while a comparator alone in a deck of its own draws other mismatch than the comparator in the core. The row sequence_word stays in the pending list with its figures.
