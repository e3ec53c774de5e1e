Planted faults rerunning the whole specification
================================================

A planted fault aimed at one row of the specification (``fails = "spec:trim_step_high"``) made signoff run the faulty copy on that row and then a clean copy on every row, which doubled CI's time. The three planted faults were therefore caught by checks of the project's own (the trim cell's weighting, the logic bench and the model's trimmed INL), run as command faults.

The cause was in ``.ci/run``. It made its 16 GB swap file in the project's build folder, so the project was over 3 GB, and a copy of such a project leaves out built files of over 1 MB. signoff then cannot take the clean result from the run it is in and reruns the specification in a clean copy. CI printed this under faults as "the project is over 3 GB, so its copies lack 1 built files of over 1 MB".

The swap file is now made in /var/tmp. A configuration of one bench and two rows with the fault ``trim_pieces_swapped`` on ``spec:trim_step_high``, run whole with ``signoff run`` in a clone of 83 MB on 2026-12-22, ran the faulty copy on that row alone and caught it in 58 s, with no clean rerun. The three faults now name their rows (``trim_step_high``, ``logic_bench`` and ``model_inl_trim``), and the project's own stand-in checks are gone.

The fault ``bit5_unit_missing`` had left the unit out of the schematic only. The macro's benches simulate the extracted array, so a row could not see it. The fault now takes the unit out of the array generator and its netlist, draws a shorted dummy in its place, and rebuilds the layout and its extraction (``build = "make all"``). Extraction's own layout-against-schematic comparison refuses a fault planted in one view only.
