Code 0 too high at ff_cold
==========================

The first cut misses f_bottom at ff_cold. Code 0 at vctrl = 0 runs at 653.6 MHz against the
specification's 600 MHz, and the 20 mismatch samples there spread from 577 MHz to 731 MHz,
with 18 above the limit. At tt the same point is 524 MHz and at ss_cold 420 MHz.

The cause is the corner spread of the code-0 bias. The constant-gm reference sinks 45.6 uA at
ff_cold against 41.4 uA at tt, the low res_high_po corner shortens Rf, and fast devices give
more gm for the same current, so f(0, 0) rises by 25% from tt instead of the plan's 22%. The
mismatch samples add the DAC's mirror error, which is several percent with elementary PMOS
of 0.25 um2, and sit mostly above the nominal value.

Attempt 1 is this first cut (sign-off run of ``make test``, schematic). The next attempt
lowers the base current relative to the unit, so that code 0 comes down while code 15 keeps
its margin (f_top is 1235 MHz at ss_cold and 1226 MHz for the worst ss_hot sample), and
enlarges the DAC cells to cut the mirror spread.

No shift of the whole plan can meet both ends: the lowest top, f(15, vdd) at ss_cold, over
the highest bottom, f(0, 0) at ff_cold, is 1235 / 654 = 1.89 in the ``make plan`` run, and
the specification needs 1200 / 600 = 2.0. Code 0 must come down by at least 6% at ff_cold
while code 15 holds, or the corner spread of the reference must shrink.
