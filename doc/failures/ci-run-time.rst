Run time of the whole sign-off on a slow host
=============================================

On the host that timed this work (2.0 GHz, host-speed figure 10.5 to 13.2 s) one operating point of the whole analog core takes about 300 Newton iterations and 8.5 s, because the DC decks start from gmin stepping, and a trim search needs 65 of them. A trim_inl or trim_temp run therefore takes 9 to 11 minutes of CPU and a trim_sequence run about 45, and the 32 DC runs and 6 sequences alone hold most of CI's two hours.

Each of the following was tried on the DC deck of mismatch sample 1 at tt and dropped:

=====================================================  ============================================
Attempt                                                Result
=====================================================  ============================================
every search state as one ``.dc`` sweep                each point solved from scratch in hsa mode
device bypass                                          0.07 % error in the segment currents
``ngbehavior=a`` set after the deck is read            no change, points still solved from scratch
direct Newton without ``noopiter``                     400 iterations (100 failed, then gmin)
``gminfactor=100``                                     207 iterations against 176 (landed comparator)
``gminsteps`` 4 and 8 (stepped gmin)                   failed, then source stepping failed
source stepping alone                                  failed, then a transient operating point
``.nodeset`` of 170 analog nodes from a first point    60 iterations, but 45 s a point with KLU
                                                       and 89 s without it
``esave none`` on the whole-macro transients           ngspice faults on it in the interactive session
=====================================================  ============================================

The second gain stage of the repaired comparator raised an operating point of the core from about 177 to 300 iterations (6.5 s to 8.5 s a point under the same load), which was measured by putting the landed comparator back into the same deck.

signoff starts the runs of a configuration in the order of its rows, the locked file's first, so the 32 DC runs go out before the six trim sequences, whatever the bench order. With five simulations at a time the sixth sequence would start only when the first ended, so the macro's configuration runs seven at a time: the six sequences start in one wave and the seventh slot takes the short benches meanwhile. Seven runs of the core peak near 24 GB, and ``.ci/run`` adds an 8 GB swap file as a margin against the OOM killer.
