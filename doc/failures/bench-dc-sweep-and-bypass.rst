DC search as one sweep, and device bypass
=========================================

The trim search on DC points solves one operating point for every comparator decision, 65 in all, and each takes about 300 Newton iterations of the whole core because the deck starts with gmin stepping. Two ways of cutting that were tried on mismatch sample 1 at tt and dropped.

The first put every state of the search on one `.dc` sweep. B sources decoded a gain selector and a cell and code selector onto the control pins, so that one sweep of 32 points held every gain trial and one nested sweep of 240 points every code of every cell. The words came out equal to those of the operating points (gain 17, cell codes 6 5 6 6 6 5 6 6 6 5 6 6 6 5 6), but the sweep took 126 s for the gains and 773 s for the cells against about 10 s for each of the 65 operating points. With `ngbehavior=hsa`, which the kit's models need here, ngspice solves every point of a DC sweep from scratch with gmin stepping, so a point costs as much as an operating point and the table needs four times as many of them. Setting another behaviour after the deck is read does not change this.

The second was ngspice's device bypass (`option bypass=1`), which keeps a device's last evaluation while its terminal voltages move less than the tolerances. It cut the load time of a whole-macro transient by a third (62.7 s against 93.5 s for 7 us of the trim sequence), but it moved the segment currents of the untrimmed word by 0.07 % (5.5 nA on an 8 uA cell), so the INL before trim read 0.176 LSB against 0.154 LSB without it. With reltol at 1e-4 as well it read 0.156 LSB. An error of that size at the sense node is a third of a trim step, so bypass is used in no bench.

The growth of the whole-macro transients (about 0.8 GB over a trim sequence) was to be cut with `esave none`, which stops ngspice from keeping the event nodes of the logic. In the trim sequence's interactive session ngspice stopped with a general protection fault at that command, before the transient had started, so it is used in no bench either.
