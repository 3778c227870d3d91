First-cut frequency plan
========================

The first cut was sized by hand and with core runs on an ideal bias, then measured with every
block as transistors. The figures below come from ``make plan``: the band bench (whole macro,
kicked, 40 ns) at codes 0, 1, 7, 14 and 15 and vctrl at 0, vdd/2 and vdd, at every corner (60
runs), on the schematic with estimated wire loads. ``python3 doc/plan_table.py`` prints the tables from
that run's ``build/plan/spec/values.csv``.

Band DAC
--------

The unit over base ratio x is 4/11 = 0.364 by cell count, and the bias bench (schematic, runs
at codes 0 and 15) measures 0.354 to 0.358 between codes 0 and 15 at tt, ss_cold and ff_cold.
The consumer unit (nfet_01v8, W = 4 um, L = 0.5 um) carries 10.0 uA at code 0 at tt (bias
bench, ``--at code=0``, schematic), 5.9 uA at ss_cold and 10.9 uA at ff_cold, because the
constant-gm reference follows the res_high_po corner.

Band edges
----------

======== ==== ======= ========= ======= ======= ===========
Corner   Code f(0)    f(vdd/2)  f(vdd)  Span    f(vdd/2) at
======== ==== ======= ========= ======= ======= ===========
tt       0    524     653       767     37.6%   53%
tt       1    607     747       865     35.0%   54%
tt       7    909     1086      1249    31.6%   52%
tt       14   1089    1331      1524    33.2%   56%
tt       15   1108    1358      1552    33.4%   56%
ss_hot   0    442     581       626     34.3%   75%
ss_hot   1    512     655       705     31.7%   74%
ss_hot   7    771     961       1044    30.0%   70%
ss_hot   14   937     1179      1275    30.6%   72%
ss_hot   15   957     1205      1301    30.4%   72%
ss_cold  0    420     575       623     38.8%   76%
ss_cold  1    489     654       705     36.3%   76%
ss_cold  7    740     937       1010    30.9%   73%
ss_cold  14   882     1115      1212    31.5%   71%
ss_cold  15   896     1135      1235    31.8%   71%
ff_cold  0    654     739       991     41.1%   25%
ff_cold  1    751     855       1129    40.2%   28%
ff_cold  7    1113    1286      1601    36.0%   36%
ff_cold  14   1338    1559      1925    36.0%   38%
ff_cold  15   1359    1587      1959    36.1%   38%
======== ==== ======= ========= ======= ======= ===========

Frequencies are in MHz. The span is (f(vdd) - f(0)) over their mean, and the last column is
where f(vdd/2) lies between f(0) and f(vdd).

Local exponent
--------------

The local exponent a in f ~ I^a is taken at vctrl = vdd/2 between adjacent codes, with
I(code) = 1 + x code.

======== ============== ================ =====================
Corner   a, codes 0-1   a, codes 14-15   f(15, vdd) / f(0, 0)
======== ============== ================ =====================
tt       0.43           0.34             2.96
ss_hot   0.39           0.37             2.94
ss_cold  0.41           0.31             2.94
ff_cold  0.47           0.31             3.00
======== ============== ================ =====================

What the numbers say
--------------------

The exponent is lower than the plan's range of 0.5 to 1. The gyrator devices run at short
channel and in moderate to strong inversion, and the tail current grows with the code, so the
swing and the share of the cycle that M2 spends in triode grow with it. The fine tuning is
larger than planned (30% to 41% of centre), which keeps the overlap of bands 0 and 1 at 66% at
tt, far above the 20% limit, while the band step at the top is only 2%.

The plan's reach condition does not close. With a = 0.4, x = 0.364, t0 = 0.38 and t15 = 0.33,
(1 + 15x)^a (1 + t15/2) / (1 - t0/2) is about 3.1 against the 3.4 that the plan asks for at
typical, and the measured ratio is 2.94 to 3.00. The corner spread is also not the plan's
symmetric 22%. At the top, ss_hot is 16% below tt, so f_top holds at every corner (1235 MHz at
ss_cold is the lowest). At the bottom, ff_cold is 25% above tt, so f_bottom misses there with
654 MHz against 600 MHz. Most of that spread comes from the reference current, which rises by
9% at ff_cold and falls by 41% at ss_cold, and from res_high_po in Rf.

The position of f(vdd/2) stays between 25% and 76% of the band. It is 52% to 56% at tt, but
70% to 76% at both slow corners and 25% to 38% at ff_cold (band 7: 73% at ss_cold, 36% at
ff_cold), so the 25% to 75% budget is missed
by a point at code 0, ss_cold and sits on its edge at code 0, ff_cold. The varactor's own
divider fixes the gate at 0.6 vdd, which removes the tank DC from the bias, but the C-V curve
of cap_var_lvt and the tank swing still move with the corner.

For the next pass, the base current can be lowered (a larger x) to bring code 0 down at
ff_cold, the reference can be given a smaller corner spread, and the varactor gate bias can
track the C-V midpoint rather than a fixed fraction of vdd. None of this is done in the first
cut.

Plot
----

``doc/band_edges.png`` is drawn by ``doc/plot_plan.py`` from the same ``make plan`` run
(``make figures``): for each corner the band from vctrl = 0 to vctrl = vdd as a shaded area and
f(vdd/2) as points, at codes 0, 1, 7, 14 and 15, schematic.
