Band reach short of the plan
============================

The plan asks for f(15, vdd) / f(0, 0) of 3.4 at every corner. The first cut gives 2.94 to
3.00 (``make plan`` run, band bench, schematic). The cause is the local exponent a in
f ~ I^a, which is 0.31 to 0.47 against the plan's 0.5 to 1: the gyrator devices run at short
channel in moderate to strong inversion, and at high codes the larger swing keeps M2 in
triode for more of the cycle, so extra current buys less frequency. The spread from tt is
also not symmetric (-16% at ss_hot, +25% at ff_cold).

Not fixed in the first cut. The fix is a larger unit over base ratio x, so that code 15 has
more current relative to code 0, together with longer gyrator devices that keep a nearer to
0.5 at the top codes; f_bottom at ff_cold needs the same change.
