Search counter at 312.5 MHz
===========================

The first band search counted div with a plain 13-bit increment, cleared on the window's first
edge. The stock flow could not close it at 312.5 MHz at ss_n40C_1v60 with the 5% derate: the
increment and its clear need about 2 ns of logic, and the flop's clock-to-output (0.83 ns) and
setup (0.35 ns) leave about 1.9 ns of the 3.2 ns period. Setup slack was -0.032 ns with the
flow's default margin and -0.010 ns with a 0.3 ns setup margin (flow bench, routed layout).

Fixed in the counter. The window's first edge is registered one div edge ahead, and the
carries into bits 4 and 8 are predicted one edge ahead from bits 3 to 0 (at 14) and 7 to 0
(at 254), so each flop sees at most a 5-bit increment. count and window_last are meant to be the
same on every edge as before. A formal comparison of the two counters (sby, pdr) and a random
lockstep run in Icarus were made while the counter was designed, but neither is in the tree, so
the logic testbench, which passes unchanged, and the flow bench are what show it now. Setup slack is
now 0.513 ns at ss_n40C_1v60, 0.595 ns at ss_100C_1v60 and 2.423 ns at ff_n40C_1v95, and hold
slack 0.179 ns at ff_n40C_1v95 (flow bench in the CI run of commit 0a34e3a, routed layout).

Two other counters were tried on the way: a 4-bit low counter carrying through a registered
flag into the upper 9 bits gave +0.073 ns, and the registered first edge with one predicted
carry gave +0.108 ns.
