Electromigration in the core
============================

The first drawn core carried its DC currents through single via cuts in several places: the
tail's sources, the via2 between the pair and the tail, and the tank spine, where 1.1 mA to
2.1 mA flows at code 15. A via1 cut is rated at 0.29 mA and a via2 cut at 0.48 mA, so these
cuts ran at two to seven times the kit's limit.

The currents were first taken at ff_cold, which is the wrong corner. The kit's limits are given
at 90 C, and the reference current rises from -40 C to 85 C, so the worst case is fast,
1.98 V, 85 C with the resistors low. Every DC path is now sized for at most half the kit's
limit there, with the full tail current on every tail path.

Currents
--------

``make em-currents`` runs the bias bench and the whole bench at code 15, ff, 1.98 V, 85 C,
res low (corner ff_hot of the datasheet configuration, extracted core). The reference gives
85.9 uA and a consumer unit 126.0 uA with its drain at 0.6 V (133 uA at 1.2 V). The macro
draws 10.1 mA (20.0 mW) from the supply in the whole bench at vctrl = vdd.

================================== ============= ===================
Path, per side                     Units         Current
================================== ============= ===================
Tail (24 units, both sides)        24            3.05 mA
M2, vdd to the tank                24            3.05 mA
M4, tank to x, and MX, x to vss    12            1.5 mA
Pair drain, tank to tail           12            1.5 mA (average)
Replica MA and MB                  3             0.38 mA
Varactor gate-bias divider                       0.1 mA
Core vdd feed, both sides          54            6.9 mA
================================== ============= ===================

Limits
------

Half of the figures in the sky130_fd_sc_hd technology LEF (given at 90 C) are the budget:

============ =================
Layer        Half the limit
============ =================
mcon         0.18 mA a cut
via1         0.145 mA a cut
via2, via3   0.24 mA a cut
met1, met2   1.4 mA/um
met3, met4   3.4 mA/um
============ =================

Paths as drawn
--------------

The cut counts come from ``layout/core.tcl`` (the procedure VA draws an n by m array at the
kit's pitch). Currents of a column or a strap are the path's current split by finger count.
"Generator" marks the contacts that the kit's device generator draws along each column.

================================ ========= ============================== ======================
Path, per side                   Current   Cuts                           Straps
================================ ========= ============================== ======================
vdd feed, metal 3 rail           3.45 mA   201 via2 a half                met3 1.4 um
M2 vdd columns                   0.31 mA   generator mcon, 3 via1 each    m2 vdd track 0.8 um
M2 vdd risers to the rail        3.05 mA   four risers                    m2 0.8 um each
M2 tank columns                  0.31 mA   3 via1, 2 via2 each            tank strap m3 0.45 um
Tank strap and spine             1.5 mA                                   m3 0.45 um
Cross spine                      0.75 mA                                  m3 0.4 um
Links across the middle          0.75 mA   4 via2, 4 via3 at each end     m2 0.55, m4 0.3 um
M4 tank columns                  0.38 mA   3 via1, 2 via2 each
M4 x columns                     0.38 mA   3 mcon, 3 via1 each            m2 0.3 um
x link                           1.5 mA    7 via2 at each end             m3 0.45 um
MX x columns                     0.25 mA   2 mcon, 2 via1 each            m2 0.30 to 0.72 um
Pair drain taps (4)              0.38 mA   3 via1, 2 via2 each            m2 0.4 um
Pair tail columns and drop       1.5 mA    4 via1 a column, 9 via2 a      m3 0.9 um
                                           row, 15 via2 at MT
MT columns                       0.25 mA   generator mcon, 2 via1 each    m2 1.2 um
MT to the vss plate              1.5 mA    28 via1, 15 + 15 via2          m3 1.0, m2 2.28 um
MX and MB vss risers             1.9 mA    4x2, 4x2, 2x2 via1             m3 0.4, m2 0.78 um
MA and MB replica columns        0.38 mA   2 to 3 via1, 2 via2            m3 0.4 um link
Varactor bias divider            0.1 mA    1 mcon, 1 via1                 m1, m2 0.26 um
================================ ========= ============================== ======================

Every path above meets half the limit by its cut count and drawn width, on the assumption that
parallel risers and taps share their current evenly. Two parts are not assessed. The technology
LEF gives no limit for li1, which the device columns use between the diffusion contacts and the
column metal, and the generator's own column contacts are not counted. Both are on the pending
list.

Cost to the top of the range
----------------------------

The arrays sit in the footprint that the columns and tracks already had where they touch the
tank and x nodes, because each fF on a tank node costs about 0.9 MHz at the top and each fF on
x about 4.6 MHz. The tank strap moved from metal 2 to metal 3, which carries twice the current
per width for the same capacitance. The vdd rail moved up by 1.8 um to make room for the metal 3
feed, which took 2 fF off each varactor gate.

================================ ============== ===============================================
Layout                           f(15, vdd)     Extracted capacitance
================================ ============== ===============================================
First release                    1200.1 MHz     tp 54.9 fF, x 13.4 fF
Footer and first arrays          1200.6 MHz     tp 56.0 fF, x 13.7 fF
Tank, x and vdd risers at half   1196.0 MHz     tp 57.5 fF, x 14.6 fF
================================ ============== ===============================================

The frequencies come from the band bench at ss_cold, code 15, vctrl = vdd, with the first
release's reference and the tank wire (``signoff sim signoff/plavix.toml band``, extracted
core). Three variants cost more and were not kept: the x node carried on metal 3 with via2 at
every drain column (1195.5 MHz), tank spines widened to 0.9 um (1.2 fF more on the tank), and
the en bus just under the coupling capacitor (3 fF more on each varactor gate). The core's area grew
from 10646 um2 to 11007 um2. LVS matches, and Magic's DRC finds only the licon.16 items of the
varactor gates (core sign-off run).
