Crossing corners
================

Plavix is signed off at four corners: tt, ss_hot and ss_cold (ss, 1.62 V, res and cap high)
and ff_cold (ff, 1.98 V, -40 C, res and cap low). They pair the slow devices with the low
supply and the high res and cap, and the fast devices with the high supply and the low res and
cap. The supply range of 1.62 V to 1.98 V, the temperature range of -40 C to 85 C and the
separate res and cap corners of the PDK allow other combinations as well. Before the corners
count as closed, the shortest bench of each block is run once at these crossings against the
specification's limits. The run is not part of CI.

Corners
-------

``crossings/crossings.toml`` holds six crossing corners:

- ff_hot_lv: ff, 1.62 V, 85 C, res and cap low (fast and hot at the low supply)
- ff_hot_lv_rhigh: ff, 1.62 V, 85 C, res and cap high (fast and hot at the low supply, with
  the resistors high)
- ss_cold_rlow and ss_hot_rlow: ss, 1.62 V, -40 C and 85 C, res and cap low
- ff_cold_rhigh and ff_hot_rhigh: ff, 1.98 V, -40 C and 85 C, res and cap high

Slow and cold at 1.62 V is the sign-off corner ss_cold itself, so it is not repeated here.

Benches and limits
------------------

The core is judged by the band bench at code 0 with vctrl = 0 and at code 15 with vctrl = vdd.
At ff_hot_lv_rhigh the top has its own row, f_top_fast_hot_low_supply, because the three
things that lower the top (the high res_high_po corner, fast devices and the low supply) meet
there; the row f_top covers the other five corners.
The reference and band DAC are judged by the bias bench at codes 0 and 15, the buffer by the
loop bench and by the buffer bench at code 15 with vctrl = vdd, the divider by the divider
bench, and the whole macro by the startup bench at both ends of the range. Every limit is
copied from ``signoff/plavix.limits.toml``. The buffer swing, which the specification sets at
the slow process and 1.62 V, is held at every crossing. The divider runs at 2.5 GHz, the input
frequency of the sign-off row divider_rating. That is above 1.25 times the highest code-15 top of any
crossing (1479.9 MHz at ss_cold_rlow).

Running
-------

Run ``make crossings``. It builds the netlists and the core layout, then runs
``signoff run crossings/crossings.toml`` on two cores into ``build/crossings/signoff``, with
the console output in ``build/crossings/signoff.log``. The run takes about 18 minutes. It ends
in SIGNOFF OPEN, because one case misses and is listed in ``signoff/pending``
(crossings:spec:f_top_fast_hot_low_supply); the target fails on any other miss.

The cells follow ``signoff/plavix.toml``. The band, buffer and startup benches simulate the
core extracted from its Magic layout (capacitance only), with the reference, band DAC, buffers
and divider as schematics. The bias, loop and divider benches hold no core, so they are
schematic only. Note that the sign-off table marks every row "on the schematic", although the
core in those three benches is extracted.

Results
-------

Every figure below is from one run of ``make crossings`` on the released circuit (the
weak-inversion reference, the varactor bias footers, the core's electromigration arrays, 10 fF
of tank wire per side and the bias filter), with the extracted core in the band, buffer and
startup benches and schematics elsewhere. It ended in SIGNOFF OPEN: every case is
met but code 15 at ff_hot_lv_rhigh, which is listed.

============== ======= =============== =============================== ================= =============== ======
Block          Bench   Corner          Figure                          Limit             Value           Result
============== ======= =============== =============================== ================= =============== ======
core           band    ff_hot_lv       f, code 15, vctrl = vdd         at least 1200 MHz 1420.5 MHz      met
core           band    ff_hot_lv_rhigh f, code 15, vctrl = vdd         at least 1200 MHz 1168.3 MHz      missed
core           band    ss_cold_rlow    f, code 15, vctrl = vdd         at least 1200 MHz 1486.7 MHz      met
core           band    ss_hot_rlow     f, code 15, vctrl = vdd         at least 1200 MHz 1464.6 MHz      met
core           band    ff_cold_rhigh   f, code 15, vctrl = vdd         at least 1200 MHz 1462.4 MHz      met
core           band    ff_hot_rhigh    f, code 15, vctrl = vdd         at least 1200 MHz 1204.2 MHz      met
core           band    ff_hot_lv       f, code 0, vctrl = 0            at most 600 MHz   483.7 MHz       met
core           band    ff_hot_lv_rhigh f, code 0, vctrl = 0            at most 600 MHz   389.1 MHz       met
core           band    ss_cold_rlow    f, code 0, vctrl = 0            at most 600 MHz   484.8 MHz       met
core           band    ss_hot_rlow     f, code 0, vctrl = 0            at most 600 MHz   463.6 MHz       met
core           band    ff_cold_rhigh   f, code 0, vctrl = 0            at most 600 MHz   443.6 MHz       met
core           band    ff_hot_rhigh    f, code 0, vctrl = 0            at most 600 MHz   412.1 MHz       met
reference, DAC bias    ff_hot_lv       reference settle, codes 0 / 15  at most 100 ns    29.8 / 30.2 ns  met
reference, DAC bias    ff_hot_lv_rhigh reference settle, codes 0 / 15  at most 100 ns    32.1 / 32.2 ns  met
reference, DAC bias    ss_cold_rlow    reference settle, codes 0 / 15  at most 100 ns    31.7 / 32.6 ns  met
reference, DAC bias    ss_hot_rlow     reference settle, codes 0 / 15  at most 100 ns    33.6 / 34.4 ns  met
reference, DAC bias    ff_cold_rhigh   reference settle, codes 0 / 15  at most 100 ns    16.6 / 16.6 ns  met
reference, DAC bias    ff_hot_rhigh    reference settle, codes 0 / 15  at most 100 ns    21.9 / 21.9 ns  met
buffer         buffer  ff_hot_lv       swing, code 15, vctrl = vdd     at least 300 mV   1434 mV         met
buffer         buffer  ff_hot_lv_rhigh swing, code 15, vctrl = vdd     at least 300 mV   1486 mV         met
buffer         buffer  ss_cold_rlow    swing, code 15, vctrl = vdd     at least 300 mV   1099 mV         met
buffer         buffer  ss_hot_rlow     swing, code 15, vctrl = vdd     at least 300 mV   1353 mV         met
buffer         buffer  ff_cold_rhigh   swing, code 15, vctrl = vdd     at least 300 mV   1869 mV         met
buffer         buffer  ff_hot_rhigh    swing, code 15, vctrl = vdd     at least 300 mV   1758 mV         met
buffer         loop    ff_hot_lv       phase margin                    at least 45 deg   97.3 deg        met
buffer         loop    ff_hot_lv_rhigh phase margin                    at least 45 deg   99.0 deg        met
buffer         loop    ss_cold_rlow    phase margin                    at least 45 deg   67.1 deg        met
buffer         loop    ss_hot_rlow     phase margin                    at least 45 deg   80.3 deg        met
buffer         loop    ff_cold_rhigh   phase margin                    at least 45 deg   100.3 deg       met
buffer         loop    ff_hot_rhigh    phase margin                    at least 45 deg   100.4 deg       met
divider        divider every crossing  ratio at 2.5 GHz                7.98 to 8.02      8.000           met
whole macro    startup ff_hot_lv       start-up, code 0, vctrl = 0     at most 200 ns    82.5 ns         met
whole macro    startup ff_hot_lv_rhigh start-up, code 0, vctrl = 0     at most 200 ns    102.6 ns        met
whole macro    startup ss_cold_rlow    start-up, code 0, vctrl = 0     at most 200 ns    77.6 ns         met
whole macro    startup ss_hot_rlow     start-up, code 0, vctrl = 0     at most 200 ns    71.2 ns         met
whole macro    startup ff_cold_rhigh   start-up, code 0, vctrl = 0     at most 200 ns    65.1 ns         met
whole macro    startup ff_hot_rhigh    start-up, code 0, vctrl = 0     at most 200 ns    76.0 ns         met
whole macro    startup ff_hot_lv       start-up, code 15, vctrl = vdd  at most 200 ns    41.5 ns         met
whole macro    startup ff_hot_lv_rhigh start-up, code 15, vctrl = vdd  at most 200 ns    45.8 ns         met
whole macro    startup ss_cold_rlow    start-up, code 15, vctrl = vdd  at most 200 ns    58.8 ns         met
whole macro    startup ss_hot_rlow     start-up, code 15, vctrl = vdd  at most 200 ns    49.6 ns         met
whole macro    startup ff_cold_rhigh   start-up, code 15, vctrl = vdd  at most 200 ns    37.3 ns         met
whole macro    startup ff_hot_rhigh    start-up, code 15, vctrl = vdd  at most 200 ns    36.4 ns         met
============== ======= =============== =============================== ================= =============== ======

The top at ff_hot_lv_rhigh misses by 2.6% and is listed after three recorded attempts; the
design note 'Top of the range at fast, hot and low supply' gives the cause and the attempts.
ff_hot_rhigh, the same case at 1.98 V, is the thinnest case that is met.

What was not run
----------------

- Mismatch samples at the crossings.
- Other combinations, such as fast and cold at 1.62 V, slow at 1.98 V, the typical process at
  the ends of the supply and temperature ranges, and vres other than vdd.
- The longer benches: whole (power and the divide ratio inside the macro), pair, noise,
  inductor and common_mode.
- Extracted layouts of the reference, band DAC, buffers and divider, which are not drawn yet.
