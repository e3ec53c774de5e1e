Comparator latch offset
=======================

The first StrongARM latch had a w=4 l=0.5 input pair and minimum-length cross-coupled devices behind a single preamp stage with a gain of about 9 at tt. Over 8 mismatch samples at tt its own offset, referred to the input, was 1.22 mV sigma, about two trim steps of 0.59 mV. The DC search in trim_inl decides on the sign of the preamp output and the sequence decides through the latch, so near a threshold the two ended one code apart.

A second resistor-loaded stage with a pair as large as the first raises the gain ahead of the latch to about 75 at tt (38 at ff, 136 at ss). With that alone the latch offset referred to the input fell to 0.18 mV sigma. The latch pair was then made w=8 l=1, the cross-coupled devices l=0.5 and the tail w=0.42 l=1 (see the note on transient tolerance). That gives 0.069 mV sigma over the same 8 samples against a budget of 0.15 mV, and the whole input offset is 1.40 mV at three sigma against 3 mV. The second stage's own offset is part of this figure, because the DC search reads the first stage.

The offset is measured by ``benches/comparator_offset.sp`` on the comparator alone. The first stage's offset comes from a DC sweep, the decision threshold from a bisection of 12 short transients, and the latch offset is their difference.
