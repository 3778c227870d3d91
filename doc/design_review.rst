Design review
=============

The plan was reviewed before any design work, by calculation against the kit's model files
and the locked limits, with no simulation. Each finding below gives the case that breaks
the plan, how much it matters, what the plan does about it, and the test or run that shows the
fix. The last column says whether the first cut shows it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - DR1
     - With a unit of 0.25 times the base current, the code-15 to code-0 current ratio is 4.75.
       Reaching a 3.4 frequency ratio at typical then needs an exponent a of at least 0.68 in
       f ~ I^a, while keeping the first band step small enough for overlap needs a at most 0.63.
     - blocks f_top or band_overlap
     - Unit over base x near 0.35, fine tuning of at least 40% of centre at code 0 and 25% at
       code 15. Measure a on the first cut before sizing further.
     - First cut: a measured at codes 0, 1, 14 and 15 at tt, ss_hot and ff_cold (see the
       first-cut frequency plan). The pair bench at bands 0 and 7 at every corner.
   * - DR2
     - With the varactor on the tank DC, vctrl = vdd/2 lands at 87% to 90% of the band at
       ss_cold and at 7% to 26% at ff_cold, so a nearest-count search can leave 900 MHz at a
       band edge.
     - blocks search_margin
     - Varactor gate coupled through a MIM of at least five times its Cmax and biased from its
       own res_high_po divider. Target f(vdd/2) between 25% and 75% of the band.
     - ``make plan`` on the extracted core with the gate divider on a diode-connected lvt
       nfet that follows the process corner: f(vdd/2) at 36% to 64% of its band over every
       corner and codes 0, 1, 7, 14 and 15 (the fixed 0.6 vdd divider gave 25% to 76%). The
       model's position print comes with the model.
   * - DR3
     - No growth budget for start-up. At code 0, ss_cold a loop gain of 2 fits 200 ns only
       for a tank Q up to about 20, and the seed decays while the bias ramps up.
     - blocks startup_code0, startup_mismatch
     - Reference 40 ns, DAC and mirrors 20 ns, growth rate at least 1e8 per second at code 0,
       vctrl = 0, ss_cold. The bench prints the seed left when the bias is up.
     - First cut: startup prints bias_settle_ns, seed_left_mv and growth_per_s at every
       corner, and runs 20 samples at ss_cold.
   * - DR4
     - An active-resistor MOS with its body at vss turns on at one corner and off at another,
       so Rf, L and Rs move beyond the corner budget, and a negative Rs at ff_cold, code 15
       can cancel the common-mode loss.
     - costs f_top and f_bottom margin, risks common-mode oscillation
     - vres = vdd as the datasheet condition. The MOS is a weak trim in parallel with
       res_high_po. Check for common-mode oscillation at code 15, ff_cold.
     - Inductor bench (``make inductor``, schematic leaf) at codes 0 and 15 at tt, ss_cold
       and ff_cold: the real part goes negative above the carrier at ss_cold (from 0.68 GHz at
       code 15), not at ff_cold, where it stays positive to 10 GHz; self-resonance at code 15
       is 2.75 GHz at ss_cold. Project row common_mode_spurs (code 15, ss_cold and ff_cold,
       vctrl 0 and vdd): at most -47.8 dB off the even harmonics, extracted core (sign-off run).
   * - DR5
     - The model was compared only at vctrl = vdd/2, where its tuning term is 1, and one
       tuning depth for all bands gave 5.7% overlap where transistors give 24.7%.
     - blocks model_overlap, leaves search_margin unproven
     - Tuning depth depends on I(code). Band edges of codes 1, 7, 8 and 14 join the
       comparison, and both errors are printed apart.
     - Model bench at every corner: agree_mid_error_pct, agree_edge_error_pct and, since the
       three-point fit left the tuning shape free, agree_quarter_error_pct (design note on the
       model's tuning shape). model_overlap over all 15 pairs.
   * - DR6
     - With en low or a dead VCO, the search waits for div edges forever, and div-domain flops
       with a synchronous reset stay unknown.
     - blocks logic_bench, hangs the system
     - Clock-domain timeout 16 cycles after the window closes, count taken as 0, range_error
       and done raised. Asynchronous reset on every div-domain flop.
     - Logic bench cases with div stuck low, stuck high and held after the second window, and
       en low in a window. Reset test with div stopped low, high and unknown, printing
       unknown_outputs and, as a project row, unknown_div_flops.
   * - DR7
     - A bench could pass a VCO that rings down: a kicked 40 ns run with loop gain 0.8 still
       gives clean zero crossings, and a settle time taken against a dead final amplitude
       reads 90% at once.
     - hides failures of every frequency and start-up row
     - A frequency is printed only when the envelope over the last 5 ns is at least 98% of
       that 10 ns earlier and at least 100 mV. settle_ns only when the final swing is at
       least 300 mV and settled.
     - First cut: benches/measure.py with tests on a decaying sine, a growing limited one and
       a small one. The planted tail fault comes with the faults.
   * - DR8
     - The slow digital corner was taken hot, but the standard cells are slower cold, and the
       VCO top is about 6% higher at ss_cold than at ss_hot.
     - costs margin, flow rows miss the worst corner
     - Divider rated at 1.25 times the ss_cold top. Logic timed at ss_n40C_1v60,
       ss_100C_1v60 and ff_n40C_1v95.
     - Divider bench at 2.5 GHz at every corner (project row divider_rating). Flow bench: setup
       and hold slack with a 5% derate at ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95, one
       corner at a time, with the counter at 312.5 MHz.
   * - DR9
     - At ss_cold the pair needs 0.62 V to 0.85 V of Vgs, which leaves 0.05 V to 0.28 V for
       the tail with a 0.90 V tank.
     - costs margin, risks startup_mismatch and buffer_swing
     - Active-inductor drop at most 0.57 V. One tail figure: Vds at least Vdsat + 0.1 V with
       the tank at its lowest.
     - First cut: whole printed pair_vgs_v, tank_low_v and tail_margin_v from the transient.
       On the drawn core the whole bench prints tank_low_v only. The extraction names the
       tail net xcp_tail, and a band run at ss_cold with it saved gives, over the last 10 ns,
       a tail Vds of at least 0.612 V against a Vdsat of 0.065 V at code 0 (tank DC 1.38 V,
       lowest 1.27 V), and at least 0.433 V against 0.155 V at code 15, vctrl 0 (tank DC
       1.26 V, lowest 0.92 V), so 0.28 V above Vdsat where the plan asks 0.1 V (band bench
       with the tail and the Vdsat of one tail finger saved, extracted core).
   * - DR10
     - buffer_swing is taken at each slow corner's top, about 1.4 GHz, with the divider and
       wire on outp, where a buffer rated at 1.25 GHz gives about 305 mV.
     - costs margin
     - Buffer rated at 1.5 GHz into 100 fF plus the divider driver and 15 fF of wire.
     - First cut: buffer bench at code 15, vctrl_frac 1, ss_hot and ss_cold, with the divider
       on outp and its dummy on outn.
   * - DR11
     - One count was stated as 0.11% at 900 MHz. It is 0.056% (count 1800).
     - cosmetic
     - Corrected in the plan.
     - None needed.

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - DR12
     - The search can end without error on a band that cannot reach the target. At ff_cold
       with a 28% overlap and f(vdd/2) at 70% of each band, a search for 840 MHz keeps code 0
       (106 MHz away against 150 MHz for code 1) although code 0 tops out at 816 MHz. done
       rises with range_error low. Only 900 MHz is ever searched.
     - blocks the loop's lock for some targets
     - The model bench searches targets from 600 MHz to 1200 MHz at every corner, and a row
       fails if any target lies outside its chosen band. Band step and varactor bias are set
       to meet it.
     - Model bench at every corner, project row search_reach: targets from 600 MHz to 1200 MHz
       in 25 MHz steps outside their band or within 5% of its edge. One target misses at
       ss_cold (pending row, design note on the search's reach).
   * - DR13
     - Nothing in the macro holds vctrl at vdd/2 during a search. vctrl is an analog input
       and the search has no output for it, so a loop filter left at 0 V makes the search
       match f(code, 0 V) to the target, and the loop is left with no tuning room.
     - costs the loop's tuning range
     - The user must settle vctrl at vdd/2 before asserting start and hold it there until
       done rises. This is stated in the port table of the datasheet.
     - Datasheet port table.

Cases from the review of the first cut
--------------------------------------

The first cut's measured spreads changed the frequency plan, the start-up split, the model and
the checks. One case (DR19) came from a simulation of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - DR14
     - One exponent a per corner cannot follow the local exponent, which falls from about 0.47
       at code 0 to 0.31 at code 15. Fitting ln f at codes 0, 5, 10 and 15 with it leaves 2.3%
       of error at code 4 at x = 0.36 and 3.0% at codes 3 and 4 at x = 0.6, the whole of the 3%
       agreement row.
     - blocks model_agreement
     - The model's centre frequency carries a (ln I)^2 term, fitted from the same runs, and the
       model bench prints the mid-supply residuals at codes 2 to 4.
     - Model bench at every corner, printing residual_code2_pct to residual_code4_pct.
   * - DR15
     - The start-up rule G >= 1 + Q/27 gives 1e8/s of growth only near 860 MHz. At code 0,
       vctrl = 0, ss_cold a pair sized to it grows at 4.2e7/s, so the 200 ns row fails once the
       base current is cut.
     - blocks startup_code0 and startup_mismatch
     - Growth of at least 1e8/s at that case's own frequency, measured from the tank's running
       envelope between 3% and 30% of its final swing.
     - Project rows startup_growth and startup_growth_mismatch (startup bench, code 0,
       vctrl = 0, ss_cold, nominal and 20 samples): 2.3e8/s nominal in a startup run at
       ss_cold, schematic.
   * - DR16
     - The CPU budget counted schematic runs only. The extracted core in every macro run, the
       model bench at four corners and the faults' reruns put CI near 35 minutes.
     - costs the 30-minute CI aim
     - Runs kept short, one ngspice process a corner where alterparam serves, faults aimed at
       short rows (the tail fault at f_top, four 40 ns band runs).
     - The closing CI run's time on 8 cores, with the extracted core in every macro row.
   * - DR17
     - The bias term written as DAC noise times df/dI is a frequency-noise density and cannot be
       added to dBc/Hz. Dropping 1/fm reads 31 dB high, dropping sqrt(2) 3 dB high.
     - wrong stretch figure
     - L = 20 log10(i_n df/dI / (sqrt(2) fm)), parts summed as powers.
     - Measure tests with the known answer (1 nA/rtHz, 1e12 Hz/A, 1 MHz gives -63 dBc/Hz), and
       the noise bench printing pn_tank_dbc, pn_bias_dbc and pn_vctrl_dbc.
   * - DR18
     - The divider was rated at 1.25 times the ss_cold top only, but the ff_cold top is near
       1.95 GHz, which needs about 2.45 GHz.
     - costs divider margin
     - Divider rated at 1.25 times each corner's top.
     - Project row divider_rating at 2.5 GHz at every corner (divider bench). Ratio 8 at
       1.6, 2.0 and 2.5 GHz at ff_cold, ss_cold and ss_hot, schematic.
   * - DR19
     - The Leeson estimate from the tank left out the bias. At tt, code 3, vn carries
       110 nV/rtHz at 1 MHz, mostly flicker of the reference's nfets and the DAC's diode, and f
       moves 4.1 GHz per volt of vn, so the bias term is about -70 dBc/Hz against the tank's
       -98 dBc/Hz.
     - the stretch figure read about 28 dB too good
     - The noise bench adds the bias term. Larger reference and DAC devices; a filter on vn
       only within the start-up split.
     - Noise bench at tt, code 4, extracted core: bias term -78.9 dBc/Hz and total
       -78.9 dBc/Hz against the tank's -100.6 dBc/Hz, so the estimate now carries the bias.
       The plan's -91 dBc/Hz for the bias term is missed after three attempts (pending row
       bias_noise_budget; design note on bias noise).

