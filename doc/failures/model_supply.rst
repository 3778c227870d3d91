Model error across the supply range
===================================

The first model moved only the band centre with the supply, through one linear term fitted at
code 7, vdd/2 and 0.09 V either side of the corner's supply. It held there, but the varactor's
gate bias comes from a divider on vdd, so the middle of the C-V step moves with the supply while
the model held it fixed in volts. At tt, 1.62 V and 1.98 V it was up to 4.5% off at the band
edges (code 0 at vctrl = 0, 1.62 V), against the 3% agreement row.

Fixed in the model and the fit bench:

- The midpoint is v0 + km (vdd - 1.8 V) and the varactor's share of the tank is multiplied by
  1 + kd (vdd - 1.8 V).
- The fit takes codes 0, 5 and 15 at vctrl = 0 and vdd, and code 7 at vdd/2, at both supplies
  of the range that differ from the corner's own (1.62 V, 1.8 V and 1.98 V in all). The code 7
  points 0.09 V either side are gone.
- A held-out supply set (codes 3 and 11 at vctrl = 0, vdd/2 and vdd, at the same two supplies)
  is printed apart as agree_supply_error_pct and counts in agree_error_pct.

With a share linear in I, as before, the held-out supply set came out 2.34% off at tt, 4.68% at
ss_cold and 2.03% at ff_cold (model bench, ``signoff sim signoff/plavix.toml model`` at each
corner, extracted core). The worst point was code 3 at vctrl = vdd and 1.98 V at ss_cold. The
transistors tune less at codes 3 to 5 than at codes 0 and 15 (the span ratio f(vdd) / f(0) is
1.275 at code 3 and 1.32 to 1.35 at codes 0, 11 and 15, ss_cold, 1.98 V), which no share
linear in I can follow. A share quadratic in ln I (m0 + m1 ln I + m2 (ln I)^2), refitted on the
same transistor points, gave 2.35% at tt, 2.88% at ss_cold and 1.40% at ff_cold, and 1.79% in
its own run at ss_hot. In the first sign-off run with the bias filter in the macro the same
form missed at ss_cold, 3.22% at code 3, vctrl = vdd, 1.98 V (``signoff run
signoff/plavix.toml``). The fit then had the band edges of codes 0 and 15 only at the other
supplies, so the share's dip near code 3 was fixed at the corner's own supply alone. Code 5 at
vctrl = 0 and vdd at both other supplies joined the fit, and at ss_cold the held-out supply set
fell to 1.59% and the worst held-out point to 1.68% (model bench, ``signoff sim
signoff/plavix.toml model --corner ss_cold``, extracted core). A supply slope of the share that
grows with ln I, tried on the same points, changed nothing (1.69%). The model bench now runs 64
points a corner in eight ngspice processes, 24 more than before.
