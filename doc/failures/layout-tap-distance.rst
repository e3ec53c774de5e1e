Array diffusion too far from a substrate tap
============================================

The first drawn array had substrate taps only in a ring around the dummy
units. Magic's full rules reported 4,376 places where n-diffusion lay more
than 15 um from a p-tap (LU.2), because the array is about 300 um across.
The kit's KLayout deck has no such rule and passed it.

Every unit and dummy now carries a p-tap strip between its two devices,
and every cascode a strip below its fingers. The strips have none of
their own wiring, since the substrate reaches vss through the ring.
