Model trim target
=================

The model's own trim first aimed every cell at the mean cell at trim code 8. On the nominal fit at tt, with no mismatch, every cell then sat on the target within a few picoamps, and the search decided each tie by rounding, so the cells fell on codes 7 and 8 in no order. The model's INL after trim came out at 0.196 LSB against 0.003 LSB before it.

The target is now halfway between the mean cells at codes 8 and 9, where no cell of a nominal part sits near a decision, and the nominal INL after trim equals the INL before it (0.003 LSB at tt).
