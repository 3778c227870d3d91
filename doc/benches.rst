Benches
=======

Every bench is a plain ngspice deck under ``benches/`` around the whole macro, except bias,
loop and divider, which hold one block with its next stage as load. The macro benches share
``benches/drive.inc``: the supply, en through 1 kohm with 100 ps edges, the code pins at CMOS
levels through 1 kohm, vctrl at vctrl_frac times vdd through 1 kohm, vres at vdd through
10 kohm, 100 fF on outp and outn and 10 fF on div. ``benches/measure.py`` reads the waveforms
that a deck writes and prints the figures.

A frequency is printed only while the oscillation holds: the differential envelope over the
last 5 ns must be at least 100 mV and at least 98% of the envelope 10 ns earlier. A settle
time is printed only when the final swing is at least 300 mV and settled. Otherwise the
figure is left out and its row fails.

========= ================================================ ==================================
Bench     Run                                              Figures
========= ================================================ ==================================
whole     en rises at 2 ns, 1 mV differential seed on the  f_mhz, div_ratio and power_mw over
          tank, 250 ns                                     the last 40 ns; cm_swing_mv;
                                                           pair_vgs_v, tank_low_v and
                                                           tail_margin_v (tail Vds less its
                                                           Vdsat, at its lowest)
startup   en rises at 2 ns, 1 mV differential seed, 300 ns settle_ns (en to 90% of the final
                                                           buffer swing), ref_settle_ns (DAC
                                                           input at 90% of its drop),
                                                           bias_settle_ns (vn at 90% of its
                                                           final voltage), seed_left_mv (tank
                                                           difference at that moment),
                                                           growth_per_s
band      en high, tank kicked by 0.3 V, 40 ns             f_mhz
pair      as band, four transients through alterparam:     span_pct of the narrower band,
          codes band and band + 1 at vctrl 0 and vdd       overlap_pct over the lower band
buffer    as band                                          swing_mv (differential peak), f_mhz
bias      reference and band_dac with 2 pF of mirror       settle_ns of the reference from
          gates, en rising from the zero-current state     zero current, dac_settle_ns,
                                                           unit current and power
loop      buffer with its rated load, loop broken for AC   pm_deg, ugf_mhz, dc_loop_gain
          only by voltage and current injection
noise     .noise and AC of the tank at the operating       pn_1mhz_dbc, a Leeson estimate,
          point, then a 40 ns transient for the carrier    with the carrier frequency,
                                                           amplitude and tank capacitance
divider   divider with a 200 ohm sine source on outp and   ratio and power_mw
          outn
========= ================================================ ==================================

The noise figure is an estimate. ngspice has no periodic noise analysis, so the tank noise
current is taken from the output noise of the linearised circuit over the tank impedance, and
L = i_n^2 / (4 V0^2 C^2 (2 pi 1 MHz)^2), with V0 the differential peak and C the differential
tank capacitance. Its operating point converges only through ngspice's transient fallback,
which the sign-off run notes.
