Benches
=======

Every bench is a plain ngspice deck under ``benches/`` around the whole macro, except bias,
loop and divider, which hold one block with its next stage as load. The macro benches share
``benches/drive.inc``: the supply, en through 1 kohm with 100 ps edges, hold and the code pins
at CMOS levels through 1 kohm, vctrl at vctrl_frac times vdd through 1 kohm, vres at vdd through
10 kohm, 100 fF on outp and outn and 10 fF on div. ``benches/measure.py`` reads the waveforms
that a deck writes and prints the figures.

A frequency is printed only while the oscillation holds: the differential envelope over the
last 5 ns must be at least 100 mV and at least 98% of the envelope 10 ns earlier. A settle
time is printed only when the final swing is at least 300 mV and settled. Otherwise the
figure is left out and its row fails.

========= ================================================ ==================================
Bench     Run                                              Figures
========= ================================================ ==================================
whole     en rises at 2 ns, 1 mV differential seed on the  f_mhz; div_ratio and power_mw over
          tank, 250 ns                                     the last 100 ns; cm_swing_mv;
                                                           tank_low_v (lowest tank node)
startup   en rises at 2 ns, 1 mV differential seed, 300 ns settle_ns (en to 90% of the final
                                                           buffer swing), ref_settle_ns (DAC
                                                           input at 90% of its drop),
                                                           bias_settle_ns (vq at 90% of its
                                                           final voltage), seed_left_mv (tank
                                                           difference at that moment),
                                                           growth_per_s (tank envelope from
                                                           3% to 30% of its final swing)
band      en high, tank kicked by 0.3 V, 40 ns             f_mhz
pair      as band, four transients through alterparam:     span_pct of the narrower band,
          codes band and band + 1 at vctrl 0 and vdd       overlap_pct over the lower band
buffer    as band                                          swing_mv (differential peak), f_mhz
bias      reference, band_dac and bias_filter with hold    settle_ns of the reference from
          low and 3.3 pF of consumer gates on vq, en       zero current, dac_settle_ns,
          rising from the zero-current state, 600 ns       unit current and power
bias      reference, band_dac and bias_filter with hold    qualify_us (en to the bypass
_filter   high and the consumer gates on vq, en high       opening), release_ns (en falling
          from 20 ns to 12 us, a 2 uA test current         to the bypass closing), ron_ohm,
          through the bypass and a 2 uA, 20 ns pulse       hold_step_uv (vq step as the
          into Cf                                          bypass opens), cf_pf, rf_kohm,
                                                           corner_khz of Rf and Cf, vq_v
loop      buffer with its rated load, loop broken for AC   pm_deg, ugf_mhz, dc_loop_gain
          only by voltage and current injection
noise     .noise and AC of the tank at the operating       pn_1mhz_dbc, the power sum of the
          point, .noise on vq, vctrl, both varactor gates  parts pn_tank_dbc, pn_upstream_dbc,
          and one unit copy of each core bias group from   pn_mx_p_dbc, pn_mx_n_dbc,
          10 kHz to 10 MHz, then eleven kicked 40 ns       pn_mt_dbc, pn_mb_p_dbc,
          transients: as is, with 0.6 uA more into vq,     pn_mb_n_dbc, pn_gate_p_dbc,
          vctrl 1% of vdd higher, and a small DC current   pn_gate_n_dbc and pn_vctrl_dbc;
          into each core bias drain node and each          pn_core_bias_dbc;
          varactor gate                                    pn_upstream_filtered_dbc and
                                                           pn_hold_1mhz_dbc; each part's
                                                           density and slope; power_mw,
                                                           fom_dbc, fom_t_dbc
divider   divider with a 200 ohm sine source on outp and   ratio and power_mw
          outn
inductor  one active inductor on the reference and DAC,    l_nh, rs_ohm and q_100mhz at
          its terminal held by a half-tail copy through a  100 MHz, srf_ghz, rs_neg_ghz
          feed inductor, AC current in, 10 MHz to 10 GHz   (lowest frequency of negative
                                                           real part), tank_dc_v
common    whole macro kicked, 80 ns, tank nodes saved      f0_mhz, cm_odd_db (largest common-
_mode                                                      mode tone off the even harmonics of
                                                           f0), cm_even_db, both over the
                                                           differential fundamental
powerdown whole macro, en high from 2 ns to 300 ns with a  idle_ua over the last 0.5 us,
          1 mV seed, 2.4 us with a 1 ns largest step       idle_drift_na against the 0.5 us
                                                           before, div_max_mv over the last
                                                           0.5 us, swing_before_fall_mv
model     command (``model/fit.py``): 40 kicked 40 ns      fit and held-out errors, residuals
          runs of the whole macro in one ngspice process,  at codes 2 to 4, span and overlap
          then the search in Icarus on the fitted model    of all bands, search margin and
                                                           position for 900 MHz, reach misses
logic     command (``tb/run_logic.sh``): the search        failures, unknown_outputs,
          testbench and the reset test in Icarus           unknown_div_flops
flow      command (``flow/run.sh``): the stock OpenROAD    setup and hold slack at three
          flow on the search, then timing and layout       Liberty corners and the worst,
          checks of the routed design                      route_violations,
                                                           antenna_violations, cell count
                                                           and area
========= ================================================ ==================================

The model bench runs every point with a 20 ps maximum step instead of the band bench's 10 ps,
which halves its time. At tt, code 15, vctrl = vdd it reads 0.17% low against the 10 ps run.
The fit points are codes 0, 5, 10 and 15 at vctrl = 0, vdd/2 and vdd, codes 0 and 15 at vdd/4
and 3 vdd/4, and code 7 at vdd/2 with the supply 0.09 V above and below the corner's. The
comparison uses the other 12 codes at vdd/2, the band edges of codes 1, 7, 8 and 14, and code 7
at vdd/4 and 3 vdd/4, and prints the worst error of each set and the worst of all three as
agree_error_pct. A point that does not hold its oscillation stops the bench with an error.

The noise figure is an estimate with ten parts, each printed in dBc/Hz and added as powers
into pn_1mhz_dbc. The bench runs at the deck's code parameter (4, the code nearest 900 MHz at
tt, unless a row sets it) and vctrl = vdd/2, on the extracted core only, because it reaches the
core's inner nets by their extracted names (xdut.xcore.xaip_x and so on). ngspice has no
periodic noise analysis, so the tank part takes the tank noise current from the output noise
of the linearised circuit over the tank impedance, and
L = i_n^2 / (4 V0^2 C^2 (2 pi 1 MHz)^2), with V0 the differential peak and C the differential
tank capacitance.

The other parts modulate the frequency, and each is L = 20 log10(s K / (sqrt(2) fm)) with s
the noise density at fm = 1 MHz and K the slope of f against the same quantity. As a check,
1 nA/sqrt(Hz) at 1e12 Hz/A and 1 MHz gives -63 dBc/Hz.

======================= ================================== ====================================
Part                    Noise density                      Slope
======================= ================================== ====================================
upstream bias           .noise on vq, the core's bias      frequency change over the shift of
                        (reference, DAC and, once built,   vq for 0.6 uA more into vq, over
                        the bias filter)                   whole carrier cycles
MX p, MX n, MT, MB p,   .noise of the drain current of one df/dI for a DC current into the
MB n                    unit copy at the group's           group's drain node, converted to
                        operating point, times sqrt(N)     the gate with the group's gm
varactor gates p and n  .noise on each gate                frequency change over the gate's
                                                           shift for 5 uA more into it
vctrl                   .noise on vctrl, driven through    Kvco for vctrl 1% of vdd higher
                        1 kohm
======================= ================================== ====================================

A core bias group (MX, 12 units into each x node; MT, 24 units under the pair; MB, 3 units
into each replica) is not on vq, and its units are uncorrelated with the other side and with
the DAC. The bench holds one unit copy for each group with its gate and drain on ideal DC
sources, which it sets from the operating point, and reads its drain current through a
noiseless CCVS, so the copy's .noise holds that unit's own noise only. A DC current into a
drain node equals, in small signal, a drain-current step of the same size, so the slope comes
from that current step and needs no access to the group's gates. The measure prints each
group's drain-current noise and its gate-referred noise (over N gm of the copy), and the gate
slope K = -N gm df/dI, because current into the drain takes away from the sink's own current.
It also prints each group's DC drain voltage, Vdsat and lowest drain voltage on the swing.
The slopes are quasi-static, so noise that the tail converts from around 2 f0 is not counted.

The upstream part uses the vq density as measured. While vq is linked straight to vn
(filter_estimate = 1 in the deck), the measure also prints the hold-mode term from the same
density behind the filter, sqrt(4kT/Rf) / (2 pi Cf fm) and the vq noise times fc/fm added as
powers, with Rf = 320 kohm, Cf = 12 pF and T the corner's temperature, and pn_hold_1mhz_dbc
with that term in place of the measured one. Once the filter is in the netlist, you set
filter_estimate to 0 and run with hold high, and pn_1mhz_dbc is the hold-mode figure.

The figures of merit use pn_1mhz_dbc, the carrier and the supply power of the same bench over
the last 20 ns of the carrier transient. Every current the bench draws from its one supply
goes into the macro's vdd pin, so this is the macro's power.
FOM = -L + 20 log10(f0 / 1 MHz) - 10 log10(P / 1 mW), and FOM_T = FOM + 20 log10(TR / 10)
with TR the specification's range of 600 MHz to 1200 MHz, 66.7% of its centre.

When a part cannot be measured, the measure says so on a plain line and prints no
pn_1mhz_dbc. The operating point comes from Newton with nodesets on the tank, the reference and
vn, and the divider's TSPC stage outputs are tied to ground through noiseless 1 Gohm resistors,
because their clock stands still at DC. The transient fallback is off, and the measure fails
unless vq at the operating point lies within 2 mV of its mean over the carrier transient. Each
later noise run starts after a reset.

The start-up growth rate is taken from the running envelope of the tank difference, the largest
value over the trailing period of the final oscillation, between 3% and 30% of the final
envelope after en. At low codes the 1 mV seed first grows as a DC difference across the pair
before it swings, which cycle peaks would miss.
