Unit array layout
=================

``kautrim_array`` is drawn by ``layout/kautrim_array.tcl``, a Magic script over the PDK's ``sky130_fd_pr__nfet_01v8`` generator, and ``make layout`` writes ``build/layout/kautrim_array.gds``. The generator draws one 0.7/16.8 um device, and the script places 2,376 instances of it in two unit cells, so every device stays its own device after extraction. The macro is 432 by 323 um, of which the array with its dummy ring, tap ring and source plane takes 302 by 323 um.

.. image:: kautrim_array.png

The plot shows diffusion, poly, the met2 drain tracks and the met4 cascode feeds. The met3 source plane is left out, because it covers the array.

Unit and array
--------------

A unit is two devices side by side on a 4.5 by 17.68 um pitch, with their channels running vertically. The left device carries its gate contact on its left side and the right device on its right side. Their lower ends are joined by a met1 strap (the middle node), and the drain (left device) and source (right device) leave at the upper end. A p-tap strip between the two devices keeps every diffusion within the 15 um latch-up distance.

The 1,023 units and one spare fill 64 columns by 16 rows (288 by 283 um). A ring of dummy units surrounds them, and the spare slot holds one more. Gate, drain, middle and source of every dummy are tied to the source plane, so LVS drops them as shorted devices and they add no load to the gate line.

Placement
---------

The array is cut into 64 tiles of 4 columns by 4 rows. Every tile holds one unit of each of the 15 MSB cells and one slot of the binary group. The pattern of each tile is shifted against its neighbours, and the tile that mirrors it about the array centre carries the point-reflected pattern. Every MSB cell therefore has its centroid exactly at the centre, and its second moment lies within 0.6 % of the whole array's. The 64th unit of cell k (the one on ``u_k``) is the unit of that cell in row k that lies nearest the centre column.

The binary group takes its 64 slots in 32 mirror pairs. The pair nearest the centre holds bit 0 and the spare. The other 31 pairs are dealt out in ruler order (bit 5 on every odd pair, bit 4 on every second even one, and so on down to bit 1), so each bit has its centroid at the centre and samples every distance from it. Bit 0 is a single unit and sits 26 um from the centre.

``kautrim::layout::placement`` is plain Tcl, and ``tests/layout_placement.test`` checks the drawn placement against bounds that a row-by-row placement of the same units misses:

========================  ==========================  =====================
Group                     Centroid from centre        Second moment
========================  ==========================  =====================
MSB cells 0 to 14         0.1 um or less              within 2 % of array
Bits 1 to 5               0.1 um or less              within 5 % of array
========================  ==========================  =====================

Wiring
------

Each row carries up to 24 met2 tracks over the channels of its units: the gate track (vg) at the bottom, then one track for every drain net present in the row, in the order s0 to s14, u0 to u14, sb0 to sb5. A via on the drain strap of each unit lands it on its net's track. The tracks run east past the dummy ring to 36 met3 columns, one per drain net, which carry the ports ``s_k`` and ``u_k``. Each cascode source is fed from its column by a met4 line. The gate tracks run west to a met3 spine, which carries ``vg``.

The 21 cascodes sit in a column east of the drain columns, MSB cells at the bottom. Each is one generator call with its fingers side by side, every gate vertical, sources joined in met2 below the fingers and drains in met2 across them. The fingers are 6.72 um wide (four units of 1.68 um each), except bit 1 (two fingers of 1.68 um) and bit 0 (one finger of 1.68 um). The schematic in ``spice/kautrim_array.spice`` has the same fingers.

Ports are labelled in the top cell: ``vg``, ``s_k``, ``u_k`` on met3, ``c_k``, ``b_j``, ``vcas`` on met2, and ``vss`` on the met3 plane.

Source plane
------------

Every unit source is stacked up to one met3 plane that covers the array, the dummy ring and the substrate tap ring. The plane carries the whole output current, so its drop is budgeted at 0.1 mV at full scale (128 uA). It was sized by hand before it was drawn. The plane is 302 by 323 um of met3 at 47 mOhm per square. With the current entering evenly over the plane and leaving along one edge, the far edge sits

  V = R_sheet I L / (2 W) = 0.047 x 128 uA x 1.07 / 2 = 3.2 uV

above the near edge. With the current leaving at one point of 0.5 um radius at the centre, where ``vss`` is labelled, the drop from the edge is

  V = R_sheet I / (2 pi) (ln(R / r) - 1/2) = 0.047 x 128 uA / (2 pi) x (ln(170 / 0.5) - 0.5) = 5.1 uV.

``make wire-resistance`` measures the drawn plane. It extracts the array with wire resistance through signoff (``records/kautrim_wire.toml``, parasitics "rc"), which is not part of CI, and runs one operating point of that netlist and one of the capacitance-only extraction of the same layout at tt and 27 C with nominal devices. Both are held as the array's own bench holds them: gain code 16 on the bias block, every cascode drain at 0.9 V and every unit conducting, which gives 132.6 uA at full scale. The units of the two netlists are matched by their middle nodes, and ``benches/array_wire.tcl`` writes every unit and group to ``doc/records/array_wire_tt.txt``. The figures below come from the run of 2026-12-23 on host vm at a host-speed of 6.2 s, whose extraction started at 02:03 and whose measurement ran at 02:16 on commit 30d8f6e. Magic's extraction took 440 s of CPU and 441 s of wall time and wrote 416,563 resistors, which signoff reduces to 45,252 in the simulated netlist. The operating points took 9 s of CPU without the wire resistance and 22 s with it.

=========================================================  ======================
Result at full scale, tt                                   Value
=========================================================  ======================
Largest drop of the plane against the ``vss`` pin          1.15 uV
Largest drop at a unit source against the ``vss`` pin      19.2 uV
Spread of the unit source drops over the array             0.90 uV
Largest unit current error                                 -0.043 %
Current errors of the MSB cells                            -0.0416 to -0.0420 %
Current errors of the binary bits                          -0.0397 to -0.0408 %
Full-scale current error                                   -0.43 LSB
Largest cell or bit error, less the full-scale change      0.0003 LSB
=========================================================  ======================

The plane's drop is taken at the 1,905 nodes of the ``vss`` net through which no unit current leaves (dummy terminals, device bodies and taps), and it stays near 1 % of the budget. The drop at each unit source adds the unit's own contact stack from diffusion to met3, about 18 uV at 130 nA and the same for every unit. The drop rises from the middle row, where the current leaves the plane, towards the top and bottom rows. Even the largest source drop is under a fifth of the budget.

Most of each unit's current error comes from its middle node, not from the plane. The met1 strap that joins the two devices of a unit, with its two diffusion contacts, is 266 Ohm in every unit, and its 35 uV degenerates the upper device. The same run raises the ``vss`` pin of the capacitance-only array by the mean source drop (18.9 uV), which lowers the units by 0.015 % on average, so the strap accounts for the other 0.027 %. Both resistances are the same in every unit, so together they act as a gain error of 0.042 % (0.43 LSB at full scale, far below one gain step of 1.5 %) and move no cell against another. Each MSB cell loses 0.027 LSB and bit 5 loses 0.013 LSB, and once the full-scale change is taken out the largest group error is 0.0003 LSB.

Gate plane
----------

The gate line carries no DC current. Each device's gate contact is strapped in met1 along its channel, each strap lands on its row's gate track, and the 16 gate tracks join at the spine.

Extracted netlist
-----------------

Magic extracts every cascode finger and every dummy as a device:

===============================  ==========
Devices                          Count
===============================  ==========
Unit devices                     2,046
Cascode fingers                  258
Dummy devices (ring and spare)   330
Extracted in all                 2,634
Schematic instances              2,067
===============================  ==========

LVS merges the parallel cascode fingers and drops the shorted dummies, and it matches every unit device one by one, because every unit has its own middle node (signoff's LVS reports 2,067 devices and 54 ports matched, and netgen a unique match of 2,121 elements on each side, the ports counted as elements, with parallel merging off). In an operating point of the array with its bias block at tt, the dummies raised the Newton iterations from 29 to 172.

The macro's benches therefore simulate a netlist made from this extraction by ``tcl/extracted_netlist.tcl`` (``make`` writes it to ``build/extracted/kautrim_array_simulated.spice``): the 330 dummies, whose four terminals are all on VSS, are left out, and the fingers of each cascode, which share their drain, gate and source, are joined into one device of nf fingers with their diffusion areas and perimeters summed. It keeps every unit device and every wiring capacitor of the extraction, and holds 2,067 devices, as the schematic does. The array's own configuration simulates Magic's extraction unchanged.
