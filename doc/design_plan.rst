Design plan
===========

This page holds the budgets that the design is sized to. A budget is the project's own target
for a block or a margin, set so that the specification's limits hold with room to spare. Where
a budget is missed, the pending list and the design notes cite it by this page's section. The
specification's limits and the project rows are in the sign-off configuration, and a budget
never replaces one of them.

Each table gives the budget, its target, the figure reached and the run that made it. "Sign-off
run" means the run of ``make test`` in the closing CI run, with the core from its extraction and
the reference, band DAC, buffers and divider as schematics.

Frequency plan
--------------

The lowest top must stay above the highest bottom by the 2.0 that 600 MHz to 1.2 GHz needs,
with room for the mismatch spread. The first release met the limits with about 1% to spare at
each end, so the second release takes its margin from the reference's corner spread at -40 C.

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Budget
     - Target
     - Reached
     - Run
   * - Reference current at ss_cold and ff_cold
     - at least 47 uA and at most 62 uA
     - 42.0 uA at ss_cold and 62.5 uA at ff_cold (62.9 uA at tt, 59.5 uA at ss_hot), missed after three recorded attempts
     - bias bench, schematic
   * - f(15, vdd) at ss_cold, nominal
     - at least 1235 MHz
     - 1229.4 MHz, missed
     - sign-off run, band bench, extracted core
   * - f(15, vdd) at ss_cold and ss_hot, nominal, three sigma of the mismatch budget above
       1200 MHz (first release)
     - at least 1260 MHz
     - 1229.4 MHz at ss_cold and 1241.7 MHz at ss_hot, missed
     - sign-off run, band bench, extracted core
   * - f(0, 0) at ff_cold, 20 mismatch samples
     - at most 591 MHz (1.5% below the limit)
     - worst sample 588.2 MHz
     - sign-off run, band bench, extracted core
   * - Reach f(15, vdd) / f(0, 0) at tt
     - at least 3.25 (3.5 at the first cut's corner spread)
     - 3.18 to 3.23 at every corner
     - ``make plan`` of the first release, extracted core
   * - Band 0 to 1 overlap at the worst corner
     - at least 30%
     - 21.2% at ss_hot, missed (the specification's 20% is met)
     - sign-off run, pair bench, extracted core
   * - f(vdd/2) between the band edges
     - 25% to 75% of the band at every corner
     - 36% to 64%
     - ``make plan`` of the first release, extracted core
   * - Local exponent a in f ~ I^a
     - measured before sizing further
     - 0.27 to 0.46
     - ``make plan`` of the first release, extracted core

Mismatch
--------

Every consumer copies one vn, so the reference and the band DAC move the whole oscillator
together. The sigma of f over the 20 samples of a mismatch row is budgeted so that a three-sigma
die still meets the frequency limits.

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Budget
     - Target
     - Reached
     - Run
   * - Sigma of f at code 0, vctrl = 0, ff_cold
     - at most 2%
     - 2.75%
     - sign-off run of the first release, band bench, 20 samples, extracted core
   * - Sigma of f at code 15, vctrl = vdd, ss_hot
     - at most 1.5%
     - 0.99%
     - sign-off run of the first release, band bench, 20 samples, extracted core

Start-up
--------

The 200 ns from enable are split between the bias and the growth of the oscillation from its
1 mV seed.

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Budget
     - Target
     - Reached
     - Run
   * - Reference and band DAC settled after en, with Cf on vq behind the bypass
     - at most 100 ns (40 ns reference, the rest the DAC charging Cf and the consumers)
     - 169.1 ns at ss_cold and 119.8 ns at ss_hot at code 15, missed (pending dac_settle_budget); 71.8 ns at tt, reference 40.2 ns (ss_hot)
     - sign-off run, bias bench, schematic
   * - Start-up with Cf on vq, every corner, hold low or tied high
     - 100 to 130 ns, inside the 200 ns rows
     - 93.8 ns worst (ss_cold, code 0, 20 samples), 83.1 ns with hold tied high (ss_cold, code 15, vctrl = 0)
     - sign-off run, startup bench, extracted core
   * - Growth rate at code 0, vctrl = 0, ss_cold (project rows startup_growth and
       startup_growth_mismatch)
     - at least 1e8 /s, that is G of at least 1 + 2 Q (1e8) / w
     - 1.9e8 /s nominal; 6 of the 20 samples give no figure (pending)
     - sign-off run, startup bench, extracted core

Tank and headroom
-----------------

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Budget
     - Target
     - Reached
     - Run
   * - Active-inductor drop at ss_cold
     - at most 0.57 V (tank DC at least 1.05 V)
     - tank DC 1.26 V to 1.38 V
     - band bench at ss_cold, codes 0 and 15, extracted core (first release)
   * - Tail Vds with the tank at its lowest
     - at least Vdsat + 0.1 V
     - Vdsat + 0.28 V at code 15, vctrl = 0, ss_cold
     - band bench at ss_cold with the tail saved, extracted core (first release)
   * - Feedback resistor's move over the corners
     - at most 25%
     - vres = vdd keeps the MOS a weak trim on res_high_po
     - inductor bench, schematic leaf

Output and divider
------------------

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Budget
     - Target
     - Reached
     - Run
   * - Buffer rating
     - 1.5 GHz into 100 fF, the divider's driver and 15 fF of wire
     - 1363.5 mV at ss_cold, code 15, vctrl = vdd
     - sign-off run, buffer bench at code 15, vctrl = vdd, extracted core
   * - Divider rating (project row divider_rating)
     - 1.25 times each corner's top, 2.5 GHz
     - divides by 8 at 2.5 GHz at every corner
     - sign-off run, divider bench, schematic

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Budget at code 15, tt
     - Target
     - Reached
     - Run
   * - Core
     - 12.5 mW
     - included in the total
     - whole bench, extracted core
   * - Buffers and divider
     - 4 mW
     - included in the total
     - whole bench, extracted core
   * - Reference and band DAC (first release)
     - 0.5 mW
     - 0.98 mW
     - bias bench at tt, code 15, schematic
   * - Reference, band DAC and bias filter (second release)
     - 1 mW
     - 0.98 mW (the filter draws no static current)
     - bias bench at tt, code 15, schematic
   * - Total
     - 15 mW, against the specification's 20 mW
     - 11.7 mW
     - sign-off run, whole bench, extracted core
   * - Supply current with en low, tt (project row idle_current)
     - at most 1 uA, aim 100 nA
     - 7.6 nA
     - sign-off run, powerdown bench, extracted core

Phase noise
-----------

The estimate is a Leeson figure from .noise at the operating point, with each bias path added
through its own frequency sensitivity (ngspice has no periodic noise analysis). Figures are at
1 MHz from the carrier, code 4, tt, vctrl = vdd/2.

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Budget
     - Target
     - Reached
     - Run
   * - Bias term on vn, first release (hold low)
     - at most -91 dBc/Hz
     - -81.0 dBc/Hz with hold low, replaced by the filtered term below
     - noise bench, extracted core
   * - Upstream bias through the quiet-bias filter, hold high
     - at most -99 dBc/Hz
     - -103.3 dBc/Hz (2.62 nV/rtHz on vq at 1 MHz against 33.6 nV/rtHz with hold low)
     - noise bench, extracted core, ``build/sim/noise_hold``
   * - The core's own bias devices (MX, the tail, the replica sinks)
     - at most -95 dBc/Hz
     - -91.0 dBc/Hz, missed after three recorded attempts (design note 'Core bias devices in
       the phase noise')
     - noise bench, extracted core
   * - Total with hold high (project row phase_noise_hold)
     - at most -90 dBc/Hz, aim -95 dBc/Hz
     - -90.3 dBc/Hz, the two MX groups set it
     - noise bench, extracted core, ``build/sim/noise_hold``
   * - Quiet-bias filter
     - corner at most 50 kHz, Cf at least 12 pF of nfet gate
     - 39.6 kHz worst (ff_cold), Cf 13.55 pF worst (ss_hot), Rf 0.35/328 um
     - bias_filter bench, schematic, project rows filter_corner and filter_capacitance
   * - Qualification of hold by en
     - filter in at least 1 us after en rises, out at once when en falls
     - 1.61 us shortest (ff_hot), out within 0.13 ns
     - bias_filter bench, schematic, project rows hold_qualify and hold_release
   * - Step of vq when hold rises
     - at most 122 uV (0.05% of f)
     - 94 uV worst at code 0 (ff_hot), missed above it: 195 uV at code 4 and 357 uV at
       code 15 (ff_hot)
     - bias_filter bench, schematic

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Budget
     - Target
     - Reached
     - Run
   * - Electromigration on every DC path of the core
     - at most half the kit's limit at code 15, ff, 1.98 V, 85 C, res low
     - every path counted, li1 not assessed (pending)
     - design note 'Electromigration in the core'
   * - Core area (row area of the core's configuration)
     - at most 20000 um2
     - 11007 um2
     - core sign-off run, drawn layout

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Budget
     - Target
     - Reached
     - Run
   * - CI on a fresh clone, 8 cores
     - under 30 minutes
     - 35.7 minutes (2142 s; spec phase 1836 s), missed (pending ci_time_budget)
     - CI on a fresh clone with KLU and four model processes a corner
   * - Longest single process
     - under 10 minutes
     - 11.0 minutes (the noise bench, and the model bench at ff_cold), missed (pending
       ci_time_budget)
     - the same CI run
   * - Fault phase of the macro's sign-off
     - about 2 minutes
     - 209 s, over (pending ci_time_budget); 93 s in the timed sign-off run
     - the same CI run

Band search
-----------

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Budget
     - Target
     - Reached
     - Run
   * - Counter clock at the top of every corner's range
     - 312.5 MHz with a 5% derate at ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95
     - setup 0.456 ns, hold 0.168 ns
     - flow bench, routed layout
   * - Settling after each code change, window
     - 16 cycles of clk, 512-cycle window (0.056% a count at 900 MHz)
     - as built
     - logic bench
   * - Settling after the last code write before done, so that done can drive hold
     - 16 cycles of clk, code steady while done is high
     - as built, a search takes 3208 cycles; 63 rises of done and 2047 cycles with done high
       checked, none broken
     - logic bench

The time of each bench in the timed sign-off run of ``signoff/plavix.toml`` with the bias
filter is below (``signoff run signoff/plavix.toml``, 8 cores, nothing else running: spec
phase 1887 s, faults 93 s, 255 CPU-minutes). Each run's time is taken from its folder (from
its deck to its last file), so it is the wall time of a one-thread process on a loaded machine
and reads high against an idle one. The model bench then ran eight ngspice processes a corner.

============ ====== ============== ======================================================
Bench        Runs   Minutes        Added by the quiet-bias release
============ ====== ============== ======================================================
startup      36     82             8 runs of startup_hold
pair         28     44
model        4      37 (wall)      64 points a corner in place of 40, 9.7 minutes longest
band         68     24
whole        7      19
common_mode  4      18
noise        1      7.9            every core bias group and the varactor gates
flow         1      7.7
logic        1      1.2
bias         4      0.7            run of 600 ns in place of 220 ns
divider      4      0.4
powerdown    1      0.7
bias_filter  4      0.1            rows hold_qualify, hold_release, filter_capacitance,
                                   filter_corner
============ ====== ============== ======================================================

The spec phase is bound by CPU time (255 CPU-minutes over 8 cores is 32 minutes), so after
this run the start-up bench's time step went from 10 ps to 20 ps. That halves its time (about
1 minute a run against 2.3), and at ss_cold the start-up figures moved by at most 1.4 ns and the
growth rate by 0.02%. The planted DAC fault reruns only the model bench at tt for the row
model_agreement_tt.

The sign-off configuration runs ngspice's KLU solver (the noise deck keeps Sparse 1.3, which its
``.noise`` runs need), and the model bench runs four ngspice processes a corner. At tt, with
nothing else running, the model bench takes 17.2 CPU-minutes (``signoff sim signoff/plavix.toml
model --corner tt``, schematic blocks around the extracted core). Every bench has signoff's own
30-minute time-out. Why, and what the change moved: design note 'Sign-off runs timed out on a
loaded machine'. The datasheet, crossing and leaf configurations keep Sparse 1.3, with which
their figures were made.
