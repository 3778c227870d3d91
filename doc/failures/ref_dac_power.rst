Reference and DAC power
=======================

The first release's power split (Design plan, Power) gives the reference and band DAC 0.5 mW at code 15, tt. At
code 15 the DAC drives 50 elementary pfets of 7.4 uA into the vn diode, and that current is
fixed by the consumers: the diode holds four consumer units against 54 in the core, so the DAC
carries 1/13.5 of the core's bias current. The rest is the reference's two branches, the DAC's
own diode and its settling replica.

============================== =========== ============ =========== ==================
Design                          iref        unit at 15   Power       Diode units
============================== =========== ============ =========== ==================
First cut                       41.4 uA     63.1 uA      422 uW      2
Second pass                     39.8 uA     64.1 uA      409 uW      2
Re-centred for the drawn core   59.2 uA     87.0 uA      928 uW      4
With the reference filter       59.5 uA     87.0 uA      931 uW      4
============================== =========== ============ =========== ==================

Runs: the bias bench at tt, code 15 on each design's reference and DAC schematics (the first
three from the committed sources of each pass, netlisted and run in one scratch folder with the
same bench deck; the last from ``signoff sim signoff/plavix.toml bias --corner tt --at
code=15``).

The first two passes met the budget but missed the frequency plan. Each later step bought a
budget that the power split now pays for:

- The drawn core runs 17% slow on its wiring capacitance (design note 'Extracted core runs 17%
  slow'), so every consumer unit needs 36% more current for the same top frequency, and the DAC
  current follows.
- Four diode units instead of two took the DAC's part of the mismatch spread from 2.3% to 1.4%
  (design note 'Mismatch spread of the common bias'), and double the DAC current.
- Half again the reference current keeps the reference and DAC inside the 60 ns of the
  start-up split with the larger gate area (design note 'Band DAC settling at ss_cold').

Attempts
--------

Three attempts to bring the reference and DAC under 0.5 mW were made on the committed core
current, so that no band moves. Each ran the bias bench at tt, ss_cold and ss_hot (codes 0 to 3
and 15), the band bench at tt, ss_cold and ff_cold (code 0 at vctrl = 0, code 15 at vctrl =
vdd) and, where the column is filled, ``benches/mismatch_split.py`` with 8 seeds at code 0,
ff_cold. Every run simulates the extracted core with the candidate reference and DAC schematics.

=============================== ========== ============= ========== ========== ==================
Design                           Power      DAC settle    f(0, 0)    f(15, vdd) Split: reference,
                                 tt, 15     ss_cold,      ff_cold    ss_cold    DAC, all blocks
                                            ss_hot
=============================== ========== ============= ========== ========== ==================
Committed                        928 uW     50.4, 55.4 ns 554.3 MHz  1214.0 MHz 1.45, 1.43, 3.25%
1. Two-unit vn diode             576 uW     55.4, 59.4 ns 554.2 MHz  1214.3 MHz 1.44, 1.66, 2.18%
2. Two stacks of two units       386 uW     69.7, 73.5 ns 553.2 MHz  1219.9 MHz not run
3. One reference output copy     875 uW     54.6, 56.2 ns 554.3 MHz  1214.0 MHz 1.62, 1.83, 2.72%
1 and 3, half-width copy         479 uW     58.8, 57.9 ns 553.6 MHz  1208.1 MHz 1.76, 2.56, 3.80%
=============================== ========== ============= ========== ========== ==================

1. The vn diode and its comparator went from four consumer units to two, with every DAC pfet at
   0.5/1 um and 16 of them in the pfet diode, so each pfet keeps its current density. The core
   current holds within 0.2% at tt and ss_cold. The DAC term of the spread rises from 1.43% to
   1.66%, and the DAC settles in 59.4 ns at ss_hot, at the edge of the start-up split. 576 uW,
   missed.
2. The diode kept its gate area as two series stacks of two consumer units, which carry half the
   current of one unit at every corner (0.45 to 0.49 of a unit from 6 uA to 110 uA in a diode
   sweep, where a single unit of twice the length moved from 0.63 to 1.01 and was dropped). The
   bands hold within 0.5%, but the weaker diode slows the last approach of vn about four times,
   and the DAC takes 73.5 ns at ss_hot against the 60 ns of the start-up split (Design plan, Start-up). 386 uW, missed on settling.
3. The reference's output copy went from two devices to one, with four pfets in the DAC's input
   diode instead of eight. The bands do not move, but the DAC output into the vn diode (370 uA
   at code 15) dominates, so it saves only 53 uW, and both mismatch terms rise. 875 uW, missed.

The only design under 0.5 mW that also settles in time combines the first and third attempts
with a half-width output copy (479 uW). Its DAC term is 2.56% and its bias noise 1.4 dB worse
(-77.5 against -78.9 dBc/Hz, noise bench, tt, code 4), and code 15 at ss_cold falls to
1208 MHz, so it gives back the mismatch spread that f_bottom_mismatch needs. The committed
design stays, and the budget is left unmet at 0.93 mW. A DAC whose charge follower turns off at
a point set by the selected code, or more area in the DAC's pfet cells, would be needed to meet
it together with the spread and the settling. The macro as a whole takes 11.2 mW against the
18 mW budget and the 20 mW limit (whole bench, tt, code 15, extracted core, sign-off run).
