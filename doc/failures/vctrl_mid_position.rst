f(vdd/2) off the middle of its band
===================================

The plan keeps f(vdd/2) between 25% and 75% of its band, so that the loop has tuning room on
both sides after the search. The first cut gave 52% to 56% at tt but 70% to 76% at ss_hot and
ss_cold and 25% to 38% at ff_cold (``make plan`` run, band bench, schematic), so code 0 at
ss_cold missed by a point and code 0 at ff_cold sat on the edge.

The cause was the fixed varactor gate bias of 0.6 vdd. The kit's corner files move the
cap_var_lvt C-V curve by +0.112 V at ss and -0.112 V at ff, with no temperature term, and a
divider of two resistors does not follow it. Runs of ss_cold and ff_cold at 1.8 V gave 73% and
25% at code 0, so the spread follows the process corner, not the supply.

Attempts
--------

1. First cut and the re-centred design with the drawn core: the same divider at 0.6 vdd.
   53% to 60% at tt, 70% to 76% at both slow corners and 25% to 40% at ff_cold (``make plan``,
   extracted core). Missed.
2. A divider that follows the nfet corner. R2 ends on a diode-connected nfet_01v8_lvt
   (0.84/0.15 um) instead of vss, and R1 and R2 went to 9 um and 1.5 um. The diode runs near
   its zero-temperature-coefficient current, so the gate moves 14 mV from -40 C to 85 C at
   tt. At 1.8 V the process alone moves the gate by +45 mV at ss and -27 mV at ff, and the
   lower share of vdd (0.31 against 0.60) adds about 30 mV in the same direction at the slow
   and fast sign-off supplies. Met: 36% to 65% at every corner and code.
3. A split bank: two halves of five fingers, each on its own 33.2 um MIM, with gates at
   0.684 vdd and 0.517 vdd from one string, which widens the composite C-V curve. Runs with
   ideal gate sources first showed about 2.1% of position per 10 mV of gate offset. Each half
   needs twice the bias resistance of the whole bank, or the extra loss lowers the swing and
   moves every band. Met, narrowly: 29% to 73%.

Schematic-core runs of each attempt (``signoff sim`` of the band bench at codes 0, 1, 7, 14
and 15 and vctrl_frac 0, 0.5 and 1 at every corner, with the core as its schematic leaves):

================================== ============ ============ ============
Figure                              Fixed 0.6    Attempt 2    Attempt 3
                                    vdd          (diode)      (split)
================================== ============ ============ ============
Position, tt                        52% to 60%   49% to 59%   47% to 58%
Position, ss_hot                    70% to 76%   58% to 65%   67% to 73%
Position, ss_cold                   71% to 76%   53% to 62%   66% to 70%
Position, ff_cold                   24% to 40%   36% to 49%   29% to 38%
f(15, vdd), ss_cold                 1416.6 MHz   1409.7 MHz   1412.0 MHz
f(0, 0), ff_cold                    597.3 MHz    596.4 MHz    596.1 MHz
Least span and overlap, ss_hot      31.0%, 42.9% 31.3%, 42.3% 30.7%, 41.7%
Bias current per varactor, tt       145 uA       71 uA        87 uA
Gate time constant, tt              21.5 ns      23.3 ns      23.0 ns
Gate noise at 1 MHz, tt             8.6 nV/rtHz  14.4 nV/rtHz about 10
================================== ============ ============ ============

Attempt 2 is built. It halves the divider current and keeps the gate's settling, span and
overlap, and it costs about 0.5% of f(15, vdd) at the slow corners. Its gate noise of 14.4
nV/rtHz at 1 MHz gives about -108 dBc/Hz at 400 MHz/V, 30 dB under the bias term of the
phase-noise estimate. The gate's mean under a 100 ns oscillation at code 0 stays within 10 mV
of its static value at tt, ss_cold and ff_cold, as before. At the fast, 1.62 V, 85 C crossing
corner the position is 29% at code 0, three points lower than the fixed divider gave, because
part of the tracking comes from the supply.

On the drawn core with the diode in both varactor columns the position is 49% to 58% at tt,
57% to 64% at ss_hot, 51% to 57% at ss_cold and 36% to 49% at ff_cold, and f(15, vdd) is
1209 MHz at ss_cold and 1232 MHz at ss_hot (``make plan``, extracted core).
