Frequency plan
==============

The band plan must put code 15 at its high vctrl end above 1.2 GHz at both slow corners and
code 0 at its low end below 600 MHz at ff_cold, for the nominal macro and for every mismatch
sample. The lowest top over the highest bottom therefore has to exceed 2.0 with room for the
mismatch spread. The first cut gave 1235 / 654 = 1.89, so this pass widened the code range and
cut the spread of the bias that every consumer copies. The drawn core then took about 17% off
the top, and the reference was re-centred for it.

The figures below come from ``make plan``: the band bench (whole macro, kicked, 40 ns) at codes
0, 1, 7, 14 and 15 and vctrl at 0, vdd/2 and vdd, at every corner (60 runs), with the core from
its capacitance-only extraction and the other blocks as schematics. ``make figures`` prints the
tables with ``doc/plan_table.py`` from that run's ``build/plan/spec/values.csv`` and redraws
``doc/band_edges.png``.

Band DAC and reference
----------------------

The unit over base ratio x is 3/5 = 0.6 by cell count: a base of 5 elementary pfets (1/1 um) and
binary units of 3, 6, 12 and 24, mirrored from a diode of 8, into a vn diode of four consumer
units. I(15) / I(0) is 10 against 6.45 in the first cut. The consumer unit (nfet_01v8,
W = 4 um, L = 0.5 um) carries 8.9 uA at code 0 and 87.0 uA at code 15 at tt, 5.7 uA and
55.7 uA at ss_cold, and 9.0 uA and 88.3 uA at ff_cold (bias bench, ``--at code=0,15``,
schematic).

The reference keeps its constant-gm loop. Its ratio pair is 4 pfets against 16 (8/1 um each)
with R1 at 7.2 um, so the pair runs nearer weak inversion. It sinks 59.2 uA at tt, 38.4 uA at
ss_cold (-35%), 55.2 uA at ss_hot (-7%) and 60.0 uA at ff_cold (+1%), where the first cut moved
by -41% and +10% (same run).

Band edges
----------

======== ==== ======= ========= ======= ======= ===========
Corner   Code f(0)    f(vdd/2)  f(vdd)  Span    f(vdd/2) at
======== ==== ======= ========= ======= ======= ===========
tt       0    454     530       611     29.5%   49%
tt       1    564     651       738     26.7%   50%
tt       7    885     1036      1175    28.2%   52%
tt       14   1064    1267      1418    28.6%   57%
tt       15   1084    1292      1444    28.4%   58%
ss_hot   0    381     449       500     27.1%   57%
ss_hot   1    473     549       608     25.0%   57%
ss_hot   7    757     893       985     26.2%   60%
ss_hot   14   939     1110      1206    24.9%   64%
ss_hot   15   963     1136      1232    24.5%   64%
ss_cold  0    380     447       510     29.2%   51%
ss_cold  1    476     550       620     26.3%   52%
ss_cold  7    762     877       979     24.9%   53%
ss_cold  14   906     1064      1186    26.8%   57%
ss_cold  15   923     1087      1209    26.9%   57%
ff_cold  0    554     632       770     32.8%   36%
ff_cold  1    686     785       941     31.4%   39%
ff_cold  7    1071    1238      1448    30.0%   44%
ff_cold  14   1270    1498      1741    31.3%   48%
ff_cold  15   1289    1523      1769    31.4%   49%
======== ==== ======= ========= ======= ======= ===========

Frequencies are in MHz. The span is (f(vdd) - f(0)) over their mean, and the last column is
where f(vdd/2) lies between f(0) and f(vdd).

Local exponent and reach
------------------------

The local exponent a in f ~ I^a is taken at vctrl = vdd/2 between adjacent codes, with
I(code) = 1 + x code.

======== ============== ================ =====================
Corner   a, codes 0-1   a, codes 14-15   f(15, vdd) / f(0, 0)
======== ============== ================ =====================
tt       0.43           0.32             3.18
ss_hot   0.43           0.38             3.23
ss_cold  0.44           0.34             3.18
ff_cold  0.46           0.27             3.19
======== ============== ================ =====================

What the numbers say
--------------------

The drawn core costs reach. On the schematic core the same plan gave 3.62 to 3.70; the
extraction adds fixed capacitance on the tank and on the gyrator's internal nodes, which lowers
every band and cuts the fine tuning from 31% to 42% of centre to 24% to 33%. The reach is now
3.18 to 3.23 at every corner, below the reach budget of 3.5 (Design plan, Frequency plan), and the plan closes only because the new
reference narrowed the corner spread: the lowest top is 1209 MHz at ss_cold and the highest
bottom 554 MHz at ff_cold, a ratio of 2.18 against the 2.0 that f_top and f_bottom need.

The unit over base ratio cannot grow to buy reach back. Bands 0 and 1 overlap by 23.0% at
ss_hot at x = 0.6 (pair bench, sign-off run), and a base of 4 units (x = 0.75) gave 10.6%.

The position of f(vdd/2) is 49% to 58% at tt, 51% to 64% at the slow corners and 36% to 49%
at ff_cold, inside the 25% to 75% budget. The varactor gate bias follows the nfet corner
through a diode-connected lvt nfet under its divider (design note on f(vdd/2)), where the
fixed 0.6 vdd of the earlier passes gave 70% to 76% at the slow corners and 25% at ff_cold.

Plot
----

``doc/band_edges.png`` is drawn by ``doc/plot_plan.py`` from the same ``make plan`` run
(``make figures``): for each corner the band from vctrl = 0 to vctrl = vdd as a shaded area and
f(vdd/2) as points, at codes 0, 1, 7, 14 and 15, extracted core.
