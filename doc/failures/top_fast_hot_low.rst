Top of the range at fast, hot and low supply
============================================

Code 15 at vctrl = vdd gives 1168.3 MHz against the specification's 1200 MHz at fast devices,
1.62 V, 85 C with res and cap high (crossing corner ff_hot_lv_rhigh; ``signoff sim
crossings/crossings.toml band --corner ff_hot_lv_rhigh --at code=15 --at vctrl_frac=1``,
extracted core, the other blocks as schematics). The case is 2.6% short. It stays unmet and
is listed (row f_top_fast_hot_low_supply of the crossing configuration).

Each of the three pulls on the top leaves margin alone. The crossing runs took fast devices
with high res only at 1.98 V and fast and hot at 1.62 V only with low res, so this case was
not run before.

Cause
-----

The figures in this section and under Attempts 1 and 2 come from copies of the band bench's run
deck (extracted core, read over 30 ns to 40 ns as the band bench reads) with one thing changed
at a time. Their frequency, read from the zero crossings of outp - outn, is about 1 MHz under
the band bench's own measure of the same deck.

========================================================= ==========
Code 15, vctrl = vdd, 85 C, res and cap high               f (MHz)
========================================================= ==========
ff, 1.62 V                                                 1167.2
tt, 1.62 V                                                 1223.7
ss, 1.62 V                                                 1235.8
ff, 1.98 V                                                 1203.6
ff, 1.62 V, vctrl at 1.25 vdd                              1167.4
ff, 1.62 V, vres at 1.98 V                                 1200.9
ff, 1.62 V, vres at 0 V                                    1140.4
ff, 1.62 V, reference and DAC on their own 1.98 V supply   1193.6
ff, 1.62 V, reference alone on 1.98 V                      1175.6
ff, 1.62 V, 27 C                                           1274.4
========================================================= ==========

- The varactor sits on its Cmin plateau at vctrl = vdd, so a larger tuning voltage gives
  nothing. The same holds at the other end: f(0, 0) at ff_cold does not move for vctrl
  below 0 V.
- The supply works through two paths. The active resistor MR has its gate on vres, which the
  datasheet ties to vdd, so its drive falls with the supply. The band DAC's elementary pfets
  (1/1 um) need about 1.33 V of Vsg at this corner, which leaves their drains in triode at
  1.62 V: the reference current is 58.7 uA at 1.62 V and 62.8 uA at 1.98 V (operating point),
  and the DAC's output drops further.
- res_high_po high lowers the reference current, which follows R1, and raises Rf.
- Fast devices lower the top by 5.6% against slow ones at the same supply, temperature and
  resistors.

The other end leaves no room to move the whole plan up: f(0, 0) at ff_cold is 562.7 MHz
nominal and 586.5 MHz in the worst of its 20 samples, and the band 0 to 1 overlap at ss_hot is
21.0% against 20% (timed sign-off run of the released design, extracted core). A fix must raise the reach f(15, vdd) / f(0, 0) and keep the overlap.

Attempts
--------

1. A stronger active resistor. MR of 0.42/0.35 um, 0.42/0.5 um or 0.84/1 um instead of
   0.42/1 um. MR conducts more at the high codes, where x sits lowest, so it raises the top
   more than the bottom: 1221.4, 1197.0 and 1183.9 MHz, with f(0, 0) at ff_cold at 574.2,
   568.8 and 561.2 MHz. But it spreads the low bands as well, and the band 0 to 1 overlap at
   ss_hot fell from 21.1% to 18.4%, 19.6% and 20.0% (the same deck copies). Missed.
2. Headroom for the DAC at 1.62 V. Elementary DAC pfets of 2/1 um instead of 1/1 um:
   1174.2 MHz, with f(0, 0) at ff_cold 563.0 MHz. The reference's nfet mirror three times wider
   instead gave 1171.8 MHz, but f(0, 0) at ff_cold rose to 638.4 MHz. Missed.
3. MR of 0.42/0.35 um, two more varactor fingers a side (12 of 20/0.5 um, for the tuning range
   that holds the overlap), DAC pfets of 2/1 um and R1 of 8.6 um to re-centre the plan, drawn
   in the core's script (LVS clean, DRC clean but for the listed licon.16 tool row, 11347 um2). The case gave 1211.3 MHz, and a full
   ``signoff run signoff/plavix.toml`` met every transistor row: f(15, vdd) 1303.4 MHz at
   ss_cold, the worst of the 20 samples at ss_hot 1281.1 MHz, f(0, 0) 564.1 MHz at ff_cold and
   585.9 MHz in the worst sample, overlap 22.3% at ss_hot, phase noise -90.7 dBc/Hz. Its model
   rows did not finish within their 20 minutes in that run, which shared the machine with the
   unit tests. But 14 of the 20 start-up samples at ss_cold, code 0 gave no growth figure,
   against 6 (``signoff sim signoff/plavix.toml startup --corner ss_cold --samples 20``, on
   this design and on the released one). The larger varactor gate gives a larger kick at
   enable, so the seed is past 7.5% of the final swing when vq is half up (design note
   'Start-up growth after the varactor bias footer'). The same design without the two
   fingers gave 8 of 20, and in the deck copies its overlap at ss_hot was 18.3%. The change
   would worsen a listed miss, so it was left out.

What stands
-----------

The circuit is unchanged. With the resistors high, fast devices, 85 C and 1.62 V together,
code 15 reaches 1168.3 MHz, and the range there ends 2.6% short of 1.2 GHz. The case stands as
the crossing row f_top_fast_hot_low_supply, unmet, with its three attempts recorded there and
in ``signoff/pending``. The next levers are a varactor bias that does not rest at vdd with en
low, which would let the larger varactor in, and the DAC's headroom at 1.62 V.
