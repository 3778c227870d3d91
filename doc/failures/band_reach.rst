Band reach short of the plan
============================

The first cut gave f(15, vdd) / f(0, 0) of 2.94 to 3.00 against the reach budget of 3.5 (Design plan, Frequency plan; ``make plan``,
band bench, schematic). The local exponent a in f ~ I^a is 0.31 to 0.47, not the 0.5 to
1: the gyrator devices run at short channel in moderate to strong inversion, so extra current
buys less frequency at the top codes.

Fixed by the current range rather than the exponent. The unit over base ratio x went from 4/11
to 3/5, so I(15) / I(0) went from 6.45 to 10 at the same code-15 current, and the reach is now
3.62 to 3.70 at every corner (``make plan``, schematic). The gyrator channel length was left
as it was.

The drawn core took much of it back. Its extraction adds fixed capacitance on the tank and the
gyrator nodes, which cuts the fine tuning, and the reach on the extracted core is 3.18 to 3.23
(``make plan``, extracted core). The plan asks 3.5 with the first cut's corner spread and less
with a narrower one. With today's spread (code 15 at vdd falls 16% from tt to ss_cold, code 0
at 0 rises 22% from tt to ff_cold) the nominal budgets of 1260 MHz and 565 MHz need 3.25 at tt,
against 3.18.

Attempts
--------

1. The unit over base ratio, above: 3.62 to 3.70 on the schematic core, 3.18 to 3.23 once the
   core was drawn. Missed on the extracted core.
2. A longer common-gate gyrator device M4 (0.3 um instead of 0.15 um, its replica MA at
   1.2 um). M4's output conductance falls about five times, so node x sees a higher impedance
   and code 0 falls 16% to 22% while code 15 holds: reach 3.78 to 3.85. But the tank DC rises
   from 1.32 V to 1.46 V at ss_cold, M2 is left with 0.16 V of Vsd against a Vdsat of 0.17 V,
   the code-15 swing halves (671 mV), the vb replica's sink falls into deep triode, and f(vdd/2)
   moves to 22% to 79% of its band. Widening M4 to restore M2's headroom adds its gate
   capacitance to the tank, and f(15, vdd) at ss_cold falls to 1036 MHz; a 0.22 um M4 gives
   1160 MHz. Rejected for headroom.
3. A narrower cross pair (12 um per device instead of 20 um) takes about 20 fF of gate and
   drain capacitance off each tank node: reach 3.24 to 3.40, with f(15, vdd) at 1253 MHz at
   ss_cold but f(0, 0) at 562.5 MHz at ff_cold, so it moves margin from the bottom end, where
   the 20 mismatch samples already reach 594.2 MHz, to the top. Start-up growth holds
   (3.8e8 /s). With 26 um varactor cells added, the band 0 to 1 overlap falls to 20.1%.
   Missed, and not taken.

Runs of attempts 2 and 3: the band bench at codes 0, 1, 7, 14 and 15 and vctrl_frac 0, 0.5 and
1 at every corner (``signoff sim`` with a configuration whose core is the extracted netlist of
the committed layout with the devices resized in it, drain and source areas scaled with the
width), so the wiring capacitance is the committed layout's and the figures are estimates, not
a new layout. Start-up growth from the startup bench at ss_cold, code 0; operating points at
ss_cold, code 15.

The plan still closes without the reach, because the new reference narrowed the corner spread:
the lowest top over the highest bottom is 2.18. x cannot grow further without losing the band 0
to 1 overlap (23.0% at ss_hot at x = 0.6 in the sign-off run), a longer gyrator costs the tank its headroom at
ss_cold, and a smaller pair trades the bottom end's margin for the top's.
