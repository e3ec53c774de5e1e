Model sweep tolerance
=====================

The first deck that swept the compiled model over every code kept ngspice's default relative tolerance of 1e-3. Near full scale that is about 125 nA, one LSB, so a point of the DC sweep could be accepted with the current of the code before it. On an ideal parameter set, code 1000 read the current of code 999 and the sweep showed an INL of 0.98 LSB and a DNL of -1.0 LSB that the model does not have. The same code solved as an operating point was right.

The sweep deck now sets reltol to 1e-6 and prints ten digits. The model's test on an ideal set gives 0.00 LSB before and after trim.
