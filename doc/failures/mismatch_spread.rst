Mismatch spread of the common bias
==================================

The first cut spread f at code 0, ff_cold by 5.4% (one sigma), far above the 2% budget (Design plan, Mismatch), and most
samples sat above nominal. Every consumer (both active inductors and the tail) copies one vn from
one small reference and one small DAC, so their errors move the whole oscillator together.

The spread was split by block with ``benches/mismatch_split.py``: it reruns one mismatch sample
of the band bench with the kit's mismatch switched off in every subcircuit but one, over 8 fixed
seeds a block. Band bench at code 0, vctrl = 0, ff_cold.

================= =============== =============== ===================
Block             First cut       Second pass     Final
================= =============== =============== ===================
reference         3.33%           1.98%           1.45%
band_dac          2.97%           2.32%           1.43%
core              0.97% (leaves)  1.42% (leaves)  1.13%
buffer, divider   0.01% or less   not run         0.01%
all blocks        5.43%           3.38%           3.25%
================= =============== =============== ===================

The first two columns simulate the schematic core (the leaves active_inductor 0.63% and 0.96%,
varactor 0.20% and 0.29%, cross_pair 0.14% and 0.17%), the last the extracted core. The
all-blocks figure over 8 seeds is noisier than the parts; over the 20 samples of
f_bottom_mismatch the final design gives 3.0% (16.8 MHz at 554 MHz).

What sets the spread, block by block:

- reference: the ratio pair's threshold offset appears about ten times over in the current,
  because it is compared with the small drop across R1. Four copies of MP1 against sixteen of MP2
  halve that offset. The pair then runs nearer weak inversion, which raises the sensitivity
  again, so the net gain is smaller than the area suggests. A long nfet mirror (16/2 um) cut the
  mirror and output-copy terms.
- band_dac: the vn diode against the consumers, not the pfet array. Four consumer units in the
  diode instead of two took the DAC term from 2.3% to 1.4%. The pfet array went to elementary
  1/1 um devices with 8 in the diode, 5 in the base and 3, 6, 12 and 24 in the units; its gate
  area is what sets the DAC's settling at ss_cold, so it was kept small.
- core: the two active inductors, mostly their M4 and MX.

Sizes tried and dropped: elementary DAC pfets of 2/2 um (DAC term 0.94%, but the DAC took 82 ns
to settle at ss_cold), and a longer nfet mirror alone in the reference (2.04% to 1.92%).

The three columns are the three attempts on this budget: the first cut, the second pass (larger
reference, 2 um DAC pfets, longer nfet mirror) and the final design (elementary 1/1 um DAC
pfets, four-unit vn diode, 4 against 16 ratio pair).

The spread is still above the budgets of 2% at code 0 and 1.5% at code 15 (3.0% and 1.2% over 20
samples). The rows hold: f_bottom_mismatch and f_top_mismatch are met on the extracted core with
about 1% to spare. The next levers are more area in the reference's ratio pair and in the
DAC's elements. Both need more reference current to keep the start-up inside the 60 ns that the
start-up split allows (58.6 ns at ss_hot now), and the reference and DAC already take 0.93 mW against their
0.5 mW (design note 'Reference and DAC power'), so the budget is left unmet at 3.0%. The
sign-off run after the varactor bias change draws other samples and gives 2.75% at code 0 and
0.99% at code 15, with the worst samples at 581.3 MHz and 1210.1 MHz.

The reference of the second release runs its ratio pair deep in weak inversion (8 against 64
pfets of 4/0.5 um, design note 'Top of the range at slow and cold'), where a pair's offset
moves the current less. The sigma of f falls to 1.35% at code 0, ff_cold and 0.87% at
code 15, ss_hot over the 20 samples of f_bottom_mismatch and f_top_mismatch (sign-off run,
extracted core), inside both budgets (Design plan, Mismatch). The split by block was not rerun
on it.

Runs: ``build/venv/bin/python benches/mismatch_split.py <sample folder> --seeds 8`` on a sample
of ``signoff sim signoff/plavix.toml band --corner ff_cold --samples 2 --at code=0 --at
vctrl_frac=0``, for each column.
