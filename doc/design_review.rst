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
       The -91 dBc/Hz budget for the bias term (Design plan, Phase noise) is missed after three attempts (pending row
       bias_noise_budget; design note on bias noise).


Cases from the review of the first release
------------------------------------------

The first release met every row of the specification with the core drawn. Its review, by
simulation and reading, found DR20 to DR26, and the revised plan for the second release was read
once more by calculation only, which found DR27 to DR31. The quiet-bias cases (DR22, DR25, DR27
and DR28) are answered by the hold mode and the model's supply terms, and the last column names
the runs that show them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - DR20
     - The top's 20 mismatch samples ran only at ss_hot. The same seeds at ss_cold, code 15,
       vctrl = vdd put 7 samples below 1200 MHz (worst 1182.0 MHz), and 10 fF of wire per side
       on tp and tn, which the top netlist did not carry, takes about 9 MHz more.
     - about a third of dice miss the top at slow and cold
     - Wire of 10 fF per side on tp and tn in the top netlist. Project row f_top_cold_mismatch.
       The reference's ratio pair runs deeper in weak inversion (8 against 64 pfets of
       4/0.5 um, R1 at 8.9 um), so its current follows the resistor corner about once instead
       of 1.46 times (design note 'Top of the range at slow and cold').
     - Project row f_top_cold_mismatch (band bench, ss_cold, code 15, vctrl_frac 1,
       20 samples): worst sample 1216.1 MHz, nominal 1229.4 MHz (sign-off run, extracted core). f_bottom_mismatch holds at 588.2 MHz in the worst sample at ff_cold.
   * - DR21
     - The core's tail sources, tail and pair via2 and tank spine used single cuts where 1.1 mA
       to 2.1 mA flows at code 15.
     - electromigration overstress
     - Via arrays and straps at half the kit's limit on every DC path (see DR30).
     - Design note 'Electromigration in the core', the via counts of layout/core.tcl, and LVS
       and DRC in the core's sign-off run.
   * - DR22
     - The phase-noise estimate leaves out the core's own bias devices, whose noise is
       uncorrelated per side and not on vn (MX on one side at +2.75 GHz/V and the tail at
       -1.53 GHz/V add about -90.5 dBc/Hz at code 4, tt), and the bias keeps the estimate about
       22 dB above what the tank allows.
     - the stretch figure reads too good
     - A bias filter with a hold input, and an estimate that counts each core bias device with
       its own sensitivity, the varactor bias networks and vctrl.
     - Noise bench with hold high (code 4, tt, extracted core) printing every part: tank and
       pair -100.8, upstream bias on vq -103.3, MX -94.3 and -94.4, tail -102.8, replica sinks
       -114.1 and -113.8, varactor gates -114.4 and -114.4, vctrl -119.1, total -90.3 dBc/Hz
       (project row phase_noise_hold, at most -90). The core part misses its -95 dBc/Hz budget
       after three recorded attempts (design note 'Core bias devices in the phase noise').
       Tone check (``make tone-check``, outside CI, extracted core): a 106 uV tone at 5 MHz on vq
       gives sidebands of -28.04 dBc against -28.12 dBc from K = 3697 MHz/V, 0.08 dB apart.
   * - DR23
     - With en low the macro drew 372.5 uA at tt, because the divider's squaring drivers rest
       at their trip point and the varactor bias dividers have no switch.
     - a disabled LO that draws a third of a milliamp
     - en footers and parked gates in both divider drivers, the TSPC stages parked with div low,
       and an nfet footer under each varactor bias divider in the drawn core.
     - Project row idle_current (powerdown bench, 2.1 us after en falls on the running macro,
       tt): 7.6 nA. The other corners are in the datasheet.
   * - DR24
     - The licon.16 stand-in was the kit's KLayout deck, which has that rule commented out.
     - an open DRC item with no check behind it
     - The project's own check that every tap shape outside poly holds a licon
       (layout/tap_licon.drc), run by ``make test`` on the core's GDS and on a copy with a
       planted bare tap.
     - ``make tap-check`` in CI, and tests/test_tap_licon.py on small cases with a known answer.
   * - DR25
     - The model's supply term is fitted at code 7, vdd/2 only, and gives up to 4.46% of error
       at the band edges at 1.62 V, because the varactor's bias follows vdd while the model
       holds its C-V midpoint in volts.
     - the model misses its 3% agreement over the supply range
     - Supply points at the band edges in the fit and in a held-out set, with the midpoint and
       depth following vdd.
     - Model bench at every corner (extracted core), with the held-out supply set printed apart
       as agree_supply_error_pct: 2.38% at tt, 1.97% at ss_hot, 1.59% at ss_cold and 1.73% at
       ff_cold, and every held-out point within 2.38% (sign-off run of this release, design
       note 'Model error across the supply range').
   * - DR26
     - CI took 39.3 minutes on 8 cores on a fresh clone.
     - costs the CI aim
     - See DR31.
     - .ci/run printing its wall time and each step's.
   * - DR27
     - A system that ties hold to done re-enables with the filter in, because done stays high
       while en is low, and the tank starts after about 5 us.
     - blocks the start-up rows in the connection that the plan prescribes
     - hold qualified inside the macro by en high for at least 1 us.
     - Project row startup_hold (start-up bench with hold tied high, codes 0 and 15, vctrl = 0,
       every corner): 83.1 ns worst at ss_cold in the design run, against 81.3 ns with hold low.
       The bias_filter bench holds the qualification with project rows hold_qualify (at least
       1 us, 1.61 us shortest at ff_hot) and hold_release.
   * - DR28
     - The search writes its last code on the edge that raises done, so a filter on done would
       hold the upper code's bias.
     - costs lock time and a 50 MHz kick
     - 16 cycles of settling after the last code write before done, and a lag of Rf Cf on the
       band current in the model while hold is high.
     - Logic bench (Icarus, RTL and model): code steady for 16 cycles before every done and
       while done is high, and code steps on the model with hold high and low (63% of the step
       after one Rf Cf within 5 points).
   * - DR29
     - Writing the top's lever as a smaller droop of the reference at ss_cold also changes its
       temperature slope, which lifts ff_cold by the same factor and breaks f_bottom.
     - blocks f_bottom and f_bottom_mismatch
     - The lever is the process and resistor part at -40 C, checked on the bias bench first
       (at least 47 uA at ss_cold, at most 62 uA at ff_cold).
     - Bias bench at every corner: 42.0 uA at ss_cold and 62.5 uA at ff_cold (62.9 uA at tt, 59.5 uA at ss_hot), missed after three recorded attempts. The bar is missed after three recorded
       attempts, because R1's own corner spread (1.30 between the cold corners) is nearly the
       whole of 62/47 (design note 'Top of the range at slow and cold'), but the band rows that
       it guards are met.
   * - DR30
     - The electromigration budget took the tail current at ff_cold. The kit's limits are given
       at 90 C and the reference rises 1.44 times from -40 C to 85 C, so the tail and each M2
       stack carry about 3.05 mA at ff, 1.98 V, 85 C, res low.
     - over-limit vias at hot and fast
     - Currents taken at code 15, ff, 1.98 V, 85 C, res low, with the full tail current on every
       tail path.
     - ``make em-currents`` (bias and whole benches at that corner) and the design note
       'Electromigration in the core'.
   * - DR31
     - Splitting the model bench over two processes a corner cannot bring CI under 30 minutes,
       because the model is not the critical path, and the planted DAC fault reran it at four
       corners.
     - costs the CI aim
     - The DAC fault is aimed at the project row model_agreement_tt, and the model bench deals
       its 40 points out to four ngspice processes.
     - The timed sign-off run of the first release's repairs: fault phase 86 s, longest process
       6.2 minutes, and CI on a fresh clone 1553 s (25.9 minutes). With the quiet-bias release
       CI on a fresh clone took 2222 s (37.0 minutes), its fault phase 124 s, and the two runs of
       the next release 2469 s and 3332 s (41.2 and 55.5 minutes), so the aim is missed again (pending ci_time_budget, Design plan,
       Verification).
   * - DR32
     - Code 15 at vctrl = vdd reaches 1168.3 MHz at ff, 1.62 V, 85 C, res and cap high.
     - misses f_top at a crossing
     - None kept after three recorded attempts; listed.
     - Crossing row f_top_fast_hot_low_supply and its design note.
   * - DR33
     - The datasheet left the vctrl source open, gave the code-0 vq step for every code, and
       kept a pre-filter en-low current table.
     - misleads a user
     - Datasheet and quiet-bias note corrected.
     - Datasheet: Ports; Quiet-bias hold mode; Supply current with en low.
   * - DR34
     - The model bench's 32 ngspice processes starve the flow and noise runs past their 15- and
       20-minute time-outs.
     - fails CI
     - KLU, four model processes a corner, signoff's own 30-minute time-outs.
     - Design note 'Sign-off runs timed out on a loaded machine'; CI.
