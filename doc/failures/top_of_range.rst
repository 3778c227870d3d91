Top of the range at slow and cold
=================================

With 10 fF of wire per side on tp and tn in the top netlist, code 15 at vctrl = vdd fell
to 1200.1 MHz nominal at ss_cold, and 11 of the 20 mismatch samples there were below the
1200 MHz of f_top (worst 1172.8 MHz). Before the wire it was 1209.5 MHz with 7 samples below.
The other end had room only just: code 0 at vctrl = 0 gave 552.1 MHz nominal at ff_cold and
579.7 MHz in the worst of its 20 samples, against the 591 MHz budget under the specification's 600 MHz
(Design plan, Frequency plan). The wire also took the crossing corner ff_hot_rhigh below
the limit: 1196.4 MHz at code 15, vctrl = vdd, where the crossing run had 1206.3 MHz without it.

Cause
-----

The reference current sets the top at the slow corners, and it drooped by 35% from tt to ss_cold
(59.2 uA to 38.4 uA) while it rose to 60.0 uA at ff_cold. Most of the spread at -40 C is R1, not
the devices. R1 (res_high_po, 1 by 7.2 um) is 2718 ohm at tt, 2980 ohm at ss_cold and 2290 ohm
at ff_cold, a ratio of 1.30 between the two cold corners. The 4:16 pair of 8/1 um pfets ran in
moderate inversion (83 mV across R1 at tt, where n VT ln 4 is about 47 mV), so the current went
about as R^-1.46: an operating point with the output held at 0.8 V gave 41.0 uA at ss_cold but
60.1 uA at ss_cold with low res, and 61.1 uA at ff_cold but 41.9 uA at ff_cold with high res.

Two smaller effects are added in the bias bench. The loop's current rises about 5% from 1.62 V to
1.98 V, because the nfet mirror and the pair see different drain voltages at the low supply. The
DAC's input diode takes 1.40 V at ss_cold, so the output copy MN3 sinks from only 0.22 V
there (0.54 V at ff_cold) and loses about 5% against 0.7 V.

Fix
---

The ratio pair runs deeper in weak inversion. It is now 8 pfets against 64, all 4/0.5 um: W/L
of 64 and 512 against 32 and 128, and a ratio of 8 against 4. R1 goes from 7.2 um to 8.9 um.
In weak inversion the loop sets I R1 = n VT ln 8, so the current follows R1 nearly once.
Gate area is 144 um2 against 160 um2, and the start-up and parking devices are the same.

Bias bench, codes 0 and 15 (iref is the same at both codes):

============= ============ ============ ============ ============ =============== ===========
Design        tt           ss_hot       ss_cold      ff_cold      settle, DAC     Power, tt,
                                                                  (worst)         code 15
============= ============ ============ ============ ============ =============== ===========
Before        59.2 uA      55.2 uA      38.4 uA      60.0 uA      43.5, 55.4 ns   928 uW
Now           62.9 uA      59.5 uA      42.0 uA      62.5 uA      40.0, 51.5 ns   984 uW
============= ============ ============ ============ ============ =============== ===========

The worst reference settling is at ss_hot and the worst DAC settling at ss_hot (before) and
ss_cold (now), code 0. With en low the loop is parked as before (pg at vdd, ng at vss). The
reference's leakage with en low rises from at most 0.16 nA to at most 0.36 nA (ff_hot_rhigh),
because 72 parked pfets now stand on vdd instead of 20 (an operating point of the reference alone).

Band bench on the extracted core, with the wire:

================================= ================================= =================================
Figure                            Before                            Now
================================= ================================= =================================
f(15, vdd), ss_cold               1200.1 MHz                        1233.7 MHz
same, 20 samples                  1172.8 to 1231.1 MHz, 11 below    1206.8 to 1261.9 MHz, none below
f(15, vdd), ss_hot                1221.5 MHz                        1246.2 MHz
same, 20 samples                  not run                           1223.4 to 1270.2 MHz
f(15, vdd), tt and ff_cold        1431.4 and 1753.5 MHz             1455.1 and 1770.6 MHz
f(0, 0), ff_cold                  552.1 MHz                         562.8 MHz
same, 20 samples                  527.2 to 579.7 MHz (sigma 15.2)   552.9 to 585.1 MHz (sigma 9.2)
f(0, 0), tt, ss_hot and ss_cold   452.5, 379.4 and 379.1 MHz        465.5, 390.4 and 395.9 MHz
f(15, vdd), ff_hot_rhigh          1196.4 MHz                        1216.8 MHz
================================= ================================= =================================

The deeper weak inversion also cuts the reference's part of the mismatch spread. The code-0
sigma at ff_cold falls from 2.75% to 1.64% of f, so the 20 samples move up less than the
nominal does. Start-up at code 0, vctrl = 0 takes 53.7 ns at ss_cold and 56.0 ns at ss_hot,
and the band 0 to 1 overlap at ss_hot is 21.0%, the same as before with the wire (23.0% without
it). On the crossing corners the reference settles within 34.8 ns. Code 15 at vctrl = vdd runs
from 1216.8 MHz (ff_hot_rhigh) to 1485.3 MHz (ss_cold_rlow), and code 0 at vctrl = 0 at most
484.6 MHz (ff_hot_lv). The bias term of the phase noise at tt, code 4 improves with the larger
current, from -79.0 dBc/Hz to -81.1 dBc/Hz (vn noise at 1 MHz from 43.0 nV/rtHz to 33.7 nV/rtHz),
and the total from -78.9 dBc/Hz to -81.1 dBc/Hz.

R1 sets how the margin is shared between the top and the bottom. 9.03 um left 1.7 MHz above
1200 MHz at ss_cold and 9.8 MHz below 591 MHz at ff_cold. 8.75 um left 12.7 MHz and 1.4 MHz.
8.9 um gives 6.8 MHz and 5.9 MHz. This puts ff_cold at 62.5 uA, above the 62 uA that the bias
bench was to hold, and the nominal at 1233.7 MHz, below the 1235 MHz aim. The top still has
the least margin: 0.6% of f in the worst sample.

Attempts
--------

The bar set before any band run was at least 47 uA at ss_cold and at most 62 uA at ff_cold in
the bias bench, with tt near 59.2 uA and ss_hot at least 55.2 uA. A blend of the constant-gm
current with a threshold-referenced one (Vgs over a res_high_po) was to narrow the spread. No
attempt met the bar. The reasons come after the list.

1. The blend as planned. The old loop was kept, beside a second self-biased loop: the Vgs of an
   nfet_01v8_lvt (8 of 8/2 um) across a second res_high_po (1 by 120 um), a follower
   nfet_01v8_lvt, a pfet_01v8_lvt mirror of 8/2 um, and an output through an nfet diode and copy
   of 16/4 um. It had its own kick and parking, and 1 pF on the follower's gate to keep the loop
   stable (an ideal capacitor in the scratch deck). Alone, the new loop gave 12.1, 9.7, 12.0 and
   15.6 uA at tt, ss_hot, ss_cold and ff_cold, so the cold ratio was 1.30, but it fell to 0.81 of
   tt at ss_hot. With R1 at 9.0 um, so that ff_cold stays at 61.6 uA, the sum gave 58.1, 53.0,
   41.7 and 61.6 uA. The reference took 89 ns to settle at ss_hot. Missed: ss_hot is below
   55.2 uA and ss_cold is 41.7 uA.

   Earlier versions of the same loop, with a regular nfet as the Vgs device or with 1 um pfets,
   had no room at ss_cold. There the lvt pfet diode takes 0.8 V to 0.95 V of the 1.62 V, which
   left the follower 0.04 V to 0.2 V, and one version fell to 8 uA at ss_cold. An output copy
   taken from the Vgs device itself lost 20% at ss_cold, where iref sits at 0.2 V to 0.3 V and
   that device's drain at 1.2 V.
2. The pair in weak inversion, with no second loop: 8 against 64 pfets of 4/0.5 um and R1 at
   9.03 um. It gave 61.9, 58.6, 41.5 and 61.6 uA, with the reference settled in 39.8 ns and the
   DAC in 51.7 ns (both at their worst corner). Missed on ss_cold, but every other figure is as
   good as before or better. The ratio of 16 (8 against 128) gave 42.3 uA at ss_cold with 61.8 uA
   at ff_cold, but the DAC then took 62.1 ns at ss_cold, code 0, against the 60 ns of the start-up split (Design plan, Start-up). It was
   not taken. A longer nfet mirror (24/3 um) reached 42.2 uA with the reference settling in
   64 ns at ss_hot, and other ratios and pfet sizes gave 41.0 uA to 41.6 uA.
3. Attempt 2 with a ratio of 16 and the second loop of attempt 1. It gave 58.9, 54.0, 43.5 and
   61.6 uA, and the reference took 122.6 ns to settle at ss_cold. Missed: ss_hot, ss_cold and
   bias_startup.

The bar cannot be met by a blend of these two kinds of current. Both go as 1/R1 or faster, and
R1 changes by 1.30 between ss_cold and ff_cold, while 62 / 47 allows only 1.32. Between the
process corners the devices must then add almost nothing. For a current in weak inversion
(n VT ln K / R) that holds, but such a current falls to (233 / 300) (2718 / 2980) = 0.71 of tt at
ss_cold, so 47 uA there needs 66 uA at tt. A threshold-referenced term is higher at -40 C and
would flatten that. But it is also 0.81 to 0.85 of tt at 85 C, which pulls ss_hot below 55.2 uA,
and it is highest at ff_cold (1.22 to 1.30 of tt), where the bottom has no room. The lvt pfet's
threshold is the only one in the kit whose slow-to-fast spread at -40 C (0.744 V against
0.576 V) matches R1's. But it falls to 0.37 V at ff_hot_rhigh, and it takes the headroom that
the loop needs at 1.62 V.

Runs: for attempts 1 and 3 and the variants of attempt 2, scratch copies of the bias bench deck,
with each candidate reference netlisted beside the committed DAC, at tt, ss_hot, ss_cold and
ff_cold (code 15; code 0 too where a DAC settling time is given). The operating points of the
cause, of the threshold-referenced loop alone and of the en-low leakage are scratch decks with
the same corner models. The committed design and attempt 2: ``signoff sim signoff/plavix.toml
bias --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --at code=0,15`` and ``signoff sim
crossings/crossings.toml bias --corner ff_hot_lv,ss_cold_rlow,ss_hot_rlow,ff_cold_rhigh,
ff_hot_rhigh --samples 0 -j 3 --at code=0,15``. The band figures come from ``signoff sim
signoff/plavix.toml band`` at ss_cold and ss_hot (``--samples 20 --at code=15 --at
vctrl_frac=1``), at ff_cold (``--samples 20 --at code=0 --at vctrl_frac=0``), and at all four
corners (``--samples 0``, both ends). The crossing figures come from ``signoff sim
crossings/crossings.toml band --samples 0 --at code=0,15 --at vctrl_frac=0,1`` and the
start-up figures from ``signoff sim signoff/plavix.toml startup --corner ss_cold,ss_hot --at
code=0 --at vctrl_frac=0``. The overlap is from ``signoff sim signoff/plavix.toml pair --corner
ss_hot --at band=0`` and the phase noise from ``signoff sim signoff/plavix.toml noise --corner
tt --at code=4``. All of these ran with the extracted core and the wire. The "before" figures are
the reference of d9b7e6b, run the same way. The figures without the wire (1209.5 MHz, 1206.3 MHz,
23.0%) are from the sign-off and crossing runs in the README and ``doc/crossings.rst``.

In the sign-off run
-------------------

The core's electromigration arrays (design note 'Electromigration in the core') and the varactor
bias footers came after the runs above. The netlist gained devices, and the 20 samples of the
sign-off run are not the same draws as those above. In the sign-off run, code 15 at vctrl = vdd gives 1229.4 MHz nominal at ss_cold and 1216.1 MHz in its worst sample (project row f_top_cold_mismatch), 1241.7 MHz nominal and 1229.3 MHz in the worst sample at ss_hot, and code 0 at vctrl = 0 gives 559.6 MHz nominal and 588.2 MHz in the worst sample at ff_cold (band bench, extracted core). The band 0 to 1 overlap is 21.2% at ss_hot, and the search reaches every target from 600 MHz to 1200 MHz at every corner (project row search_reach, model).

What is left
------------

- 47 uA at ss_cold is not reached, so the top at ss_cold has 0.6% of f in its worst sample and the
  nominal is 1233.7 MHz against the budgets of 1235 MHz and 1260 MHz (Design plan, Frequency plan). Less R1 moves
  margin from the bottom to the top, at about 3.9 MHz of top and 2.5 MHz of bottom per 1% of
  current (from 9.03 um to 8.75 um: 1228.6 MHz to 1239.8 MHz nominal at the top, and 581.2 MHz to
  589.6 MHz in the worst bottom sample).
- A larger varactor ratio would move only the top. At vctrl = vdd the varactor is at its
  smallest, and code 0 at vctrl = 0 sees its largest capacitance. f goes as C^-1/2, so each 1%
  less total tank capacitance at vctrl = vdd raises the top by about 0.5% (6 MHz at ss_cold).
  The 1260 MHz budget at ss_cold would need about 4.3% less, with vctrl = 0 unchanged.
  It is an estimate, not simulated: the core and its layout are not changed in this work.
- The spread left is R1's own corner (plus or minus 14%), which no blend of 1/R currents can
  cancel. Only a resistor with a tighter corner or a trim of R1 would remove it.
