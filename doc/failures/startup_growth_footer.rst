Start-up growth after the varactor bias footer
==============================================

With an nfet footer under each varactor's gate-bias divider, en low leaves the divider without
current, so each varactor gate rests at vdd. When en rises, the gates fall to their bias of
about 1.1 V within about 30 ns, and the 4.4 pF coupling capacitors pull the tank's common mode
down with them (from 1.62 V to 1.09 V at ss_cold, before vn rises). Mismatch between the two
sides turns part of that step into a differential seed, about 12 mV in sample 2 of the ss_cold
start-up run against the 1 mV that the bench sets.

The start-up is then faster, not slower: every sample reaches 90% of its final swing within
about 52 ns of en. But the tank reaches its final swing within a few nanoseconds of the bias
arriving, so the growth measure finds no stretch of exponential growth between twice the seed
and 30% of the final envelope in some samples, and prints no growth_per_s. The nominal run,
with no mismatch, still gives a figure.

Runs: the trial sign-off run of this change (startup bench, ss_cold, code 0, vctrl = 0,
20 samples, extracted core) printed no growth_per_s in 8 of 20 samples. The waveform of
sample 2 was read from its startup.txt.

No fix is built. The row startup_growth_mismatch stands on the pending list. A fix would keep
the varactor gates near their bias while en is low without a static current (for example a
gate clamp that holds the gate at a stored level), or take the growth from a bench whose seed
does not depend on the enable step. Neither was tried.
