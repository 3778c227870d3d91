Core bias devices in the phase noise
====================================

The core's own bias devices make noise that is not on the bias net: the sinks MX (12 units of
nfet 4/0.5 into each x node), the tail MT (24 units under the pair) and the replica sinks MB
(3 units on each side). Their units are uncorrelated with each other side and with the DAC, so
the noise bench now counts each group apart, with its own drain-current noise and its own
frequency slope, beside the tank and pair, the upstream bias on vq, both varactor gate
networks and vctrl. The bench section of the benches guide gives the method. The core's bias
input is the net vq behind the bias filter. The table below was taken before the filter was in
the top netlist, with vq tied straight to the DAC output vn, so its upstream part is that of hold
low and the filtered part is an estimate. The figures with the filter in are in the datasheet.

At code 4, tt, vctrl = vdd/2 the parts at 1 MHz are:

======================== ================== ================ ============
Part                     Density at 1 MHz   Slope            L (dBc/Hz)
======================== ================== ================ ============
tank and pair            (Leeson, 886.9 MHz, 553 mV peak)    -100.9
upstream bias on vq      33.7 nV/rtHz       3675 MHz/V       -81.2
upstream, filtered       3.3 nV/rtHz        3675 MHz/V       -101.3
MX, side p               10.5 nV/rtHz       +2585 MHz/V      -94.3
MX, side n               10.5 nV/rtHz       +2570 MHz/V      -94.4
MT                       7.3 nV/rtHz        -1451 MHz/V      -102.5
MB, side p               20.3 nV/rtHz       -86 MHz/V        -118.2
MB, side n               20.3 nV/rtHz       -83 MHz/V        -118.4
varactor gate, side p    15.0 nV/rtHz       -183 MHz/V       -114.2
varactor gate, side n    15.0 nV/rtHz       -185 MHz/V       -114.2
vctrl (1 kohm)           4.1 nV/rtHz        389 MHz/V        -119.0
core bias devices        (MX, MT and MB as powers)           -91.0
total as built                                               -80.7
total with hold                                              -90.2
======================== ================== ================ ============

The densities of the core groups are gate-referred (the group's drain-current noise over its
gm, 4.06 mS for MX and 7.97 mS for MT). "Filtered" is the estimate for hold high,
sqrt(4kT/Rf) / (2 pi Cf fm) and the vq noise times fc/fm added as powers, with Rf = 320 kohm
and Cf = 12 pF, and "total with hold" puts it in place of the measured vq part. Run:
``signoff sim signoff/plavix.toml noise --corner tt --samples 0 -j 1 --out build/sim/noise_tt``,
extracted core. ngspice has no periodic noise analysis, so every figure here is a
quasi-static estimate.

The total with hold meets the -90 dBc/Hz of the project row by 0.2 dB and misses the aim of
-95 dBc/Hz. The two MX groups set the core part. At 1 MHz a unit's drain-current noise is
mostly flicker noise (11.9 pA/rtHz of its 12.3 pA/rtHz).

Checks of the unit copy
-----------------------

A scratch copy of the bench deck ran .noise on the x node of side p with ngspice's noise
summary, which lists every generator of every device in the noise plot as
onoise.<device>.<generator> (for example .id and .1overf), in V/rtHz at the chosen output.
The 12 extracted MX devices of that side gave 3.94 nV/rtHz at 1 MHz, and the x node's
impedance from an AC current into it is 92.3 ohm, so the group makes 42.71 pA/rtHz. The unit
copy gives 12.33 pA/rtHz, and sqrt(12) times that is 42.72 pA/rtHz. Each extracted unit and
the copy have the same gm (0.3387 mS) and drain current (32.9 uA).

By hand, 4kT (2/3) gm for one unit is 1.94 pA/rtHz. The kit's thermal generator gives
3.32 pA/rtHz, which is a gamma of about 2.0 for its holistic thermal model at this 0.16 V
Vdsat. The flicker generator gives 11.9 pA/rtHz at 1 MHz, 2.6 times less than at 100 kHz (a power
density that falls as f to the power -0.84). These two make up the copy's 12.33 pA/rtHz, so the
copy holds nothing else.

Attempts
--------

Every consumer on vn (MX, MB, MT and the DAC's 4-unit comparator) and the DAC's 4-unit vn
diode share one unit, so each attempt changed that unit everywhere, in the size table of the
layout script, in the leaves, in the bias bench's load units and in the copies of the unit in
the core-alone, inductor and noise benches.

========= ========== ============ ================ ============= ============== ================
Unit      Core part  Total, hold  f(15, vdd)       20 samples    f(0, 0)        MX, ss_cold,
          (dBc/Hz)   (dBc/Hz)     ss_cold (MHz)    (MHz)         ff_cold (MHz)  code 15
========= ========== ============ ================ ============= ============== ================
4/0.5     -91.0      -90.2        1229.4           1216.1        559.6          0.487 V DC,
                                                                                Vdsat 0.160 V,
                                                                                25 mV lowest
4/1.0     -95.9      -94.3        1184.3           not run       554.8          0.485 V DC,
                                                                                Vdsat 0.229 V,
                                                                                34 mV lowest
4/0.6     -92.2      -91.2        1218.2           1179.9        554.0          not run
2.8/0.7   -92.8      -91.8        1260.1           1222.8        565.6          not run
========= ========== ============ ================ ============= ============== ================

The first row is the committed design, and its band figures are from the sign-off run of the
release. "Lowest" is the lowest x-node voltage over the last 20 ns of the noise bench's
carrier transient.

1. A 1 um unit cut the core part by 4.9 dB, but f(15, vdd) at ss_cold fell to 1184.3 MHz,
   under the 1200 MHz limit. The schematic core shows the same loss (1436.3 MHz against
   1368.5 MHz, band bench with ``--schematic``), so it is the device and not the longer
   layout. The x node swings down to a few tens of millivolts at ss_cold, code 15, so MX is in
   triode for part of every cycle, and there its channel charge loads x in proportion to L.
2. A 0.6 um unit cut the core part by 1.2 dB and kept f(15, vdd) at 1218.2 MHz nominal, but
   sample 15 of the 20 mismatch samples gave 1179.9 MHz, so f_top_cold_mismatch was missed.
3. A 2.8/0.7 unit keeps the gate area of 4/0.5, so the channel charge on x stays, and takes
   30% off the drain junction and overlap capacitance. It cut the core part by 1.8 dB and
   raised both ends of the range (f(0, 0) at ff_cold 583.1 MHz worst over 20 samples, under
   600 MHz). The overlap of bands 0 and 1 at ss_hot fell from 21.2% to 20.2%, against the 20%
   limit. The core's own sign-off (``signoff run signoff/core.toml``) failed: the core alone
   at ss_cold, code 15 no longer started on its bias diode (no frequency for f_top_core), and
   the narrower nmos row broke metal 2 spacing at the tail's drain track and the nwell and
   HVI spacing beside MA.

All three attempts were taken back. The layout script now moves the inner edge of each half out
with the tail and keeps MA's vb column over MB's drain track when the units grow. At the 0.5
um unit it draws the committed core unchanged (the extraction is identical).

What is left is degeneration: a source resistor under every unit of MX, MT, MB and the DAC's
diode and comparator would cut the MX noise current by 1 + gm Rs without adding channel
charge on x. It costs I Rs of the x node's headroom at ss_cold, code 15, which the swing has
already used up, so it needs its own check of f(15, vdd) with 20 samples. It was not tried.

Runs (extracted core unless stated):

- ``signoff sim signoff/plavix.toml noise --corner tt --samples 0 -j 1 --out build/sim/noise_tt_l1``
  and ``--out build/sim/noise_tt_l06`` and ``build/sim/noise_tt_w28`` for the three attempts
  at code 4
- ``signoff sim signoff/plavix.toml noise --corner ss_cold --samples 0 -j 1 --at code=15 --at vctrl_frac=1``
  for the x-node headroom of the first row and of the 1 um unit
- ``signoff sim signoff/plavix.toml band --corner ss_cold --samples 0 -j 1 --at code=15 --at vctrl_frac=1``
  and ``--corner ff_cold ... --at code=0 --at vctrl_frac=0`` for each attempt, and the same
  ss_cold run with ``--schematic`` at the 0.5 um and 1 um units
- ``signoff sim signoff/plavix.toml band --corner ss_cold --samples 20 -j 3 --at code=15 --at vctrl_frac=1``
  for the 0.6 um unit, and the same with ``-j 2`` at ss_cold and at ff_cold (code 0,
  vctrl_frac 0) for the 2.8/0.7 unit
- ``signoff sim signoff/plavix.toml pair --corner ss_hot --samples 0 -j 1 --at band=0`` (and
  band 7, and band 0 at tt, ss_cold and ff_cold) for the 2.8/0.7 unit
- ``signoff run signoff/core.toml -j 2`` for the 2.8/0.7 unit, and again for the committed
  core with the new layout script (LVS passes, DRC open only on the licon.16 item of
  signoff/pending, area 11007 um2)
