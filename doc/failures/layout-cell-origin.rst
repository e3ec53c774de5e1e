Array units placed by their corner
==================================

The first drawn array failed LVS with every unit drain open: 2,106 nets
in the layout against 1,083 in the schematic. Magic's getcell puts the
lower left corner of a cell's bounding box at the box, not the cell's
origin. The unit cell's corner sits at (0.465, 0.15) um, because the gate
vias reach past the devices, so every unit landed that far from the
drain vias that the top cell draws for it, and the vias missed the
drain straps.

The script now reads each cell's corner after drawing it and places
units and dummies by their origin. LVS then matched.
