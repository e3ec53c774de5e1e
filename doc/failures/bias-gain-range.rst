Gain range at the crossings
===========================

The first gain trim had 128 fixed units on the output side of the trim mirror and 129 on the input side, so the mirror ratio was one at code 16 and the range ran from 0.80 to 1.23 in steps of 1.4 %. At ss transistors with low resistance, -40 C and 1.7 V the string's segment is 7.74 kOhm against 9.39 kOhm typical, the target rises 21 %, and the unit current at mid gain sits a few percent low. The gain search ended at code 31 there, so TRIM_ERR rejected the macro. At ff transistors with high resistance and 125 C the search landed at codes 6 and 7, which left room at the low end that the high end lacked.

The range cannot grow about code 16 alone, because 15 steps of at most 1.6 % reach only 1.27 above it. The mirror now holds 117 fixed units out and 112 in, so its ratio is one at code 13 and each of the 31 steps is about 1.55 %. The range is 0.82 to 1.32 of the ratio-one gain (0.78 to 1.26 of the gain at code 16).

Part of the shortfall at the slow cold crossing is the PMOS mirror that feeds the reference. Its output (rd) sits 0.24 V below VDD there while its diode sits a gate voltage below. Lengthening it from l=2 to l=4 (w=128, same overdrive) brought the cell 1 % closer to the target there, but the extra capacitance at rd cut the loop's phase margin at ss to 58.8 degrees, so it was not kept.

The gain_crossing bench runs the core in trim mode at each crossing, with cell 0 at code 4 as in the gain search, and compares the range with the ratio that the comparator judges. Each margin must cover three sigma of the 1.5 % mirror spread.

====================================  ===========  ==========  ==========
Crossing                              Needed code  Room below  Room above
====================================  ===========  ==========  ==========
ss, low resistance, -40 C, 1.7 V      27.7         52.2 %      5.2 %
ff, high resistance, 125 C, 1.7 V     3.9          6.2 %       52.0 %
ff, high resistance, 125 C, 1.95 V    5.5          8.9 %       49.0 %
====================================  ===========  ==========  ==========

At 125 C the sense resistor carries 4.5 % (1.7 V) to 7.4 % (1.95 V) less than the cell's own current, because the dump path leaks from VDD in trim mode. The search therefore needs 3 to 5 codes more at the fast hot crossings than the bias alone would, and the trimmed full scale comes out that much high. Measured on the cell's own current, the room below at ff, 125 C is only 1.4 % (1.7 V) and 0.9 % (1.95 V). If that leak is removed, the ratio-one code must move up again, and with steps of at most 1.6 % the two ends then share about 8 % of room, short of 4.5 % at each. The leak has since been removed (failure note on the sense-node leak), and gain_crossing_low now misses at 0.82 % (1.95 V) and 1.36 % (1.7 V). It is listed in the pending list until the gain range is redesigned.

A step of 1.55 % still fits inside the cell trim. After the gain search each cell at code 8 lies within 0.8 % of the target plus its own spread, and the cell trim reaches -1.56 % and +1.37 %.

Attempts after the leak was mended
----------------------------------

Three attempts were recorded on 2026-12-22 to give the range its room back on the cell's own current. Each variant of ``kautrim_bias`` was run in a scratch clone with ``signoff sim signoff/kautrim.toml gain_crossing gain_trim --corner tt,ss,ff`` between 20:30 and 20:40, and none of them went into the design.

1. Analysis (failure note on the sense-node leak). The fast hot crossings need code 0.53 to 0.88 and the slow cold one code 27.65, a gain span of 1.509. Room of 4.5 % at both ends asks for 1.648, and 31 steps of at most 1.6 % give 1.636.
2. Ratio one moved up, with 113 fixed input units and 116 output units (ratio one at code 14), and with 114 and 115 (code 15). The room below and above came out at 2.39 and 3.64 %, and at 3.99 and 2.08 %. The two margins only trade against each other, at about 6.0 % together.
3. Larger steps, with 112 and 115 fixed units (ratio one at code 14, steps of 1.535 to 1.578 %): 2.57 % below and 3.84 % above, 6.40 % together. The same with the reference's PMOS mirror twice as wide (w=128), in case its headroom at ss and -40 C cost tracking: 2.49 and 3.96 %, 6.44 % together, so that mirror is not where the tracking is lost.

The gain rows held in every variant. Steps of up to 1.6 % can add only a little more, so the room of 9 % that both margins need is out of reach of a 5-bit geometric trim on this resistor. Two ways remain, and both are larger than this block: a sixth gain bit, which changes the word, or a sense resistor whose value spreads less over the resistor corners and temperature. The landed design keeps 112 and 117, which meets the high end (5.22 %) and misses the low end (0.82 %), and the row stays in the pending list.
