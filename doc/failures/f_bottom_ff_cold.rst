Code 0 too high at ff_cold
==========================

The first cut missed f_bottom at ff_cold, and the drawn core nearly lost it again. Code 0 at
vctrl = 0 ran at 653.6 MHz against the specification's 600 MHz, and the 20 mismatch samples there
spread from 577 MHz to 731 MHz, with 18 above the limit. The lowest top over the highest bottom was 1235 / 654 = 1.89, so no shift of
the whole plan could meet both ends.

The cause was twofold. The code-0 bias rises by 25% in frequency from tt to ff_cold (constant-gm
reference 10% up, low res_high_po corner, fast devices), and the mismatch spread of the bias that
every consumer copies was 5.4% of f at code 0, ff_cold, with most samples above nominal.

Attempts
--------

1. First cut (sign-off run of ``make test``, schematic): 653.6 MHz nominal, worst sample
   730.7 MHz. Missed.
2. Unit over base ratio x from 4/11 to 3/5 at the same code-15 current, DAC elementary pfets from
   0.5/0.5 um to 1/2 um, and reference devices at twice their W and L (bias bench, band bench
   and ``make plan``, schematic). f(0, 0) at ff_cold is 526.3 MHz, and the 20 samples of
   f_bottom_mismatch run from 499.0 MHz to 569.6 MHz (sigma 19.7 MHz, 3.7%), all below 600 MHz.
   The top holds: f(15, vdd) is 1257 MHz at ss_cold and 1318 MHz at ss_hot, and the 20 samples
   of f_top_mismatch at ss_hot run from 1279.7 MHz to 1364.0 MHz. Met.

3. The drawn core. Its extraction lowers every band (f(15, vdd) at ss_cold from 1262 MHz to
   1039 MHz, f(0, 0) at ff_cold from 526 MHz to 469 MHz), mostly through the capacitance on the
   gyrator's internal node x and on the tank inside the kit-drawn devices. The layout was
   trimmed (1086 MHz at the same point), the reference's ratio pair went to 4 and 16 copies with
   R1 at 7.2 um, which raises its current by about half and narrows its corner spread (ff_cold
   now 2% above tt instead of 8%), and the DAC's vn diode went to four consumer units. On the
   extracted core f(0, 0) at ff_cold is 554.3 MHz, the 20 samples run from 525.6 MHz to
   594.2 MHz, f(15, vdd) is 1214 MHz at ss_cold and 1236 MHz at ss_hot, and the ss_hot samples
   run from 1211.5 MHz to 1264.1 MHz. Met, with about 1% to spare at both ends. Band 0 to 1
   overlap limits the unit over base ratio: 4 base units instead of 5 gave 10.6% at ss_hot.

With the varactor gate bias that follows the process corner (design note on f(vdd/2)), the
sign-off run gives f(0, 0) at 553.6 MHz at ff_cold with the samples up to 581.3 MHz, and
f(15, vdd) at 1209.5 MHz at ss_cold and 1232.0 MHz at ss_hot with the samples from
1210.1 MHz (extracted core).

Runs of attempts 2 and 3: ``signoff sim signoff/plavix.toml band --corner ff_cold --samples 20
--at code=0 --at vctrl_frac=0`` and the same at ss_hot for code 15 at vctrl_frac = 1, on the
schematic core for attempt 2 and on the extracted core for attempt 3.
