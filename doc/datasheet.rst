Plavix datasheet
================

Plavix is a differential VCO hard macro on SKY130 for the local oscillator of a sub-GHz
transceiver. It covers 600 MHz to 1.2 GHz in 16 overlapping bands with no spiral inductor.
Each side of an NMOS cross-coupled pair is loaded by a gyrator-C active inductor whose feedback
resistor is a res_high_po in parallel with a MOS on vres. A 4-bit current DAC sets the
gyrator and tail currents, which picks the band, and MIM-coupled accumulation varactors on
vctrl tune within the band. Two resistive-feedback inverters buffer the tank, and a TSPC
divide-by-8 gives div for the band-search counter.

The core (both active inductors, the pair and tail, both varactors) is drawn in Magic
(``layout/core.tcl``) and every macro figure simulates its capacitance-only extraction, with
the reference, band DAC, buffers and divider as schematics with estimated wire loads. Figures
from a bench that holds no core are schematic. The band search ``plavix_search`` is
synthesisable SystemVerilog, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow,
and the real-number model ``plavix_vco_model`` gives div against code, vctrl and vdd with its
parameters fitted at each corner.

Operating conditions
--------------------

============== ============================ ==========================================
Quantity       Range                        Note
============== ============================ ==========================================
vdd            1.62 V to 1.98 V             one domain, vss = 0
Temperature    -40 C to 85 C
vres           vdd                          the datasheet condition for every figure
vctrl          0 V to vdd                   frequency rises with vctrl; drive it from
                                            a node with at least 2 pF to vss at the
                                            pin (see Ports)
Load           100 fF per side on outp/outn 15 fF of wire is inside the macro
============== ============================ ==========================================

The range holds at the sign-off corners and at five of the six crossing corners (document
'Crossing corners', section Results). At fast devices, 1.62 V and 85 C with res and cap high,
code 15 at vctrl = vdd reaches 1168.3 MHz, 2.6% short of 1.2 GHz (``make crossings``,
extracted core); at 1.98 V the same corner reaches 1204.2 MHz.

Ports
-----

=========== ============== ==================================================================
Port        Direction      Description
=========== ============== ==================================================================
vdd, vss    supply         1.62 V to 1.98 V
en          input, CMOS    Enable, active high. Low turns the reference, DAC, tail,
                           buffers and divider off and holds div low.
hold        input, CMOS    Quiet bias, active high. High puts the bias filter in, but only
                           once en has been high for at least 1 us, and en low takes it out
                           at once. Tie it to the search's done, and change code only with
                           hold low.
code[3:0]   input, CMOS    Band code, code[0] is the LSB. A higher code gives a higher
                           frequency.
vctrl       input, analog  Fine tuning. You must settle vctrl at vdd/2 before you assert the
                           search's start, and hold it there until done rises, because the
                           search matches the band at that voltage and nothing in the macro
                           drives vctrl. Drive vctrl from a node with at least 2 pF to vss at
                           the pin, such as the loop filter's last capacitor. The tank couples
                           its second harmonic into vctrl through the varactor wells, and
                           through 1 kohm with no capacitor at the pin the overlap of bands 0
                           and 1 at ss_hot is 19.0%, under the specification's 20%; with 2 pF
                           behind the same 1 kohm it is 29.5% (band bench deck run for 200 ns
                           and read over its last 10 ns, extracted core).
vres        input, analog  Gate of the two active resistors. Tie it to vdd.
outp, outn  output         Buffered differential output, rated into 100 fF per side
div         output, CMOS   outp divided by 8
=========== ============== ==================================================================

Band search
-----------

============= ============== ================================================================
Port          Direction      Description
============= ============== ================================================================
clk           input          Reference clock, 32 MHz in every bench and in the flow
rst_n         input          Asynchronous reset, active low. It clears every flop of both
                             clock domains, with or without div running.
start         input          A rising edge starts a search while busy is low. A start held
                             through reset must fall before it counts.
target[12:0]  input          Expected count, 2 x f in MHz at 32 MHz. It is taken at start.
div           input          div of the macro
code[3:0]     output         Band code, to the macro's code pins
busy          output         High from start until the search ends
done          output         High from the end of a search until the next start
range_error   output         The target lies below the count at code 0 or above the count at
                             code 15, or a window saw no div edges
============= ============== ================================================================

To tune the macro to a frequency f, you enable it, settle vctrl at vdd/2, set target to
f x 512 / (8 x f_clk) (2 f in MHz at 32 MHz) and pulse start. You must hold vctrl at vdd/2
until done rises, because the search matches the band at that voltage. The search waits 16
reference cycles after each code change, counts div for 512 cycles, sets the code bits from
the top down and clears a bit when the count exceeds the target, then measures the final code
and the code above it and keeps the one whose count is nearer. done rises 16 reference cycles
after that last decision, whether or not it changed the code, so the code has stood for 16
cycles when done rises and stays put while done is high. You can therefore drive the macro's
hold from done. A search takes 3208 reference cycles (about 100 us at 32 MHz). One count is
0.056% of 900 MHz.

If div stops, a window ends 16 cycles after it closes with a count of 0, so done still rises,
with range_error set. A target outside the band plan gives code 0 or 15 with range_error set.
At ss_cold the count at code 15 with vctrl at vdd/2 corresponds to about 1086 MHz, so a target
above it gives code 15 with range_error set, although code 15 reaches 1200 MHz at vctrl = vdd.

Quiet-bias hold mode
--------------------

The bias that sets the active inductors also sets the frequency, so its noise near the carrier
becomes phase noise. With hold high, a low-pass filter (Rf = 330 kohm of res_high_po, Cf =
13.8 pF of lvt nfet gate, corner 35 kHz at tt) sits between the band DAC and the core, and the
bias noise on vq at 1 MHz falls from 33.6 nV/rtHz to 2.6 nV/rtHz (noise bench, code 4, tt,
extracted core). With hold low a transmission gate bypasses Rf, so the bias
follows a code change within the search's settle time.

Use the mode in this order:

1. Raise en with hold low, or with hold tied to the search's done. The macro keeps the filter
   bypassed for at least 1 us after en rises, whatever hold is, so start-up is the same in both
   cases (project row startup_hold).
2. Run the band search with hold low. done falls at start and rises 16 reference cycles after
   the last code write, so hold can follow done directly.
3. Raise hold, or let done raise it. Cf holds the bias of the chosen code. At code 0 the
   switch's charge moves vq by at most 94 uV (bias_filter bench, every corner). The step grows
   with the code: at ff_hot it is 195 uV at code 4, 262 uV at code 8 and 357 uV at code 15,
   and at ss_hot 94 uV at code 4 and 218 uV at code 15 (the same bench at those codes,
   schematic), so the frequency step can exceed 0.05% of f.
4. Change code only with hold low. A code change with hold high settles with the Rf Cf time
   constant of about 4.6 us, so the frequency needs about 25 us to reach the new band.

With en low the filter is bypassed and vq is pulled to vss with vn, so every enable starts from
the same state. When en falls, the filter comes out within a few nanoseconds.

The qualification timer is a small copy of the reference current charging a MOS capacitor. It
stops drawing once its node reaches vdd, and it draws nothing with en low. The phase-noise table below is taken with hold high.

Blocks
------

================ ===================================================================
Cell             Content
================ ===================================================================
active_inductor  M2 (pfet, 200/0.15) returns current to the terminal t, M4 (pfet,
                 64/0.15, common gate) senses t into node x, Rf (res_high_po, 3 kohm,
                 trimmed by an nfet on vres) joins x to the gate of M2. A replica of M4
                 at 1/16 W/L and 1/4 current sets M4's gate, so t sits about one Vov of
                 M4 below vdd. 12 DAC units bias x and 3 the replica.
cross_pair       nfet_01v8_lvt pair (20/0.15) with a 24-unit nfet tail on vn.
varactor         4.4 pF MIM from the tank to ten cap_var_lvt cells (20/0.5) with the
                 well on vctrl and the gate biased near vdd/2 + 0.2 V by a divider
                 on a diode-connected lvt nfet, which follows the process corner. An
                 nfet footer on en opens the divider while disabled.
reference        Beta-multiplier reference with res_high_po, start-up and enable. Its
                 ratio pair is 8 against 64 pfets of 4/0.5 um, deep in weak inversion, so
                 the current follows R1 about once, and its nfet mirror is 16/2 um. It
                 sinks 62.9 uA from the DAC at tt, 59.5 uA at ss_hot, 42.0 uA at ss_cold
                 and 62.5 uA at ff_cold (bias bench, schematic).
band_dac         Elementary pfets of 1/1 um: a diode of 8, a base of 5 and binary units
                 of 3, 6, 12 and 24, so x = 3/5, into a diode of four consumer units on
                 vn, with a fast-charge path for the mirror gates and Cf.
bias_filter      Rf of res_high_po (about 320 kohm) from vn to vq, Cf of 16 lvt nfet
                 gates (1920 um2, about 13.6 pF) on vq, and a transmission-gate bypass
                 across Rf that opens only when hold is high and a timer has seen en high
                 for at least 1.6 us. The core takes its bias from vq.
buffer           MIM-coupled inverter (lvt pull-down) with 37 kohm res_high_po feedback
                 and an en footer.
divider          Self-biased squaring driver, two inverters and three TSPC stages, with
                 an identical dummy driver on outn. en footers and park switches hold
                 every node at a rail and div low while disabled.
plavix_search    867 cells of sky130_fd_sc_hd (8030 um2 of cells on an 18482 um2 die).
                 The divided-clock counter registers the window's first edge and its
                 carries into bits 4 and 8 one edge ahead, to meet 312.5 MHz.
================ ===================================================================

Active inductor
---------------

One active inductor alone, biased by the reference and band DAC with its terminal held at the
macro's DC by a half-tail copy (``make inductor``, schematic leaf):

========= ==== ======= ======== ======== ========= ====================
Corner    Code L (nH)  Rs (ohm) Q at     Self-     Real part negative
                                100 MHz  resonance from
========= ==== ======= ======== ======== ========= ====================
tt        0    57.7    32.1     1.13     1.25 GHz  none below 10 GHz
tt        15   6.86    7.95     0.54     3.00 GHz  1.16 GHz
ss_cold   0    77.0    25.7     1.88     1.07 GHz  0.38 GHz
ss_cold   15   6.78    6.45     0.66     2.75 GHz  0.68 GHz
ff_cold   0    43.2    37.2     0.73     1.54 GHz  none below 10 GHz
ff_cold   15   5.93    8.71     0.43     3.60 GHz  none below 10 GHz
========= ==== ======= ======== ======== ========= ====================

L, Rs and Q are taken at 100 MHz. The negative real part above the carrier at the slow corner
cancels some common-mode loss, so the tank's common mode is checked at code 15 at ss_cold and
ff_cold in every sign-off run: its largest component off the even harmonics of f0 is at most
-47.8 dB below the differential fundamental (project row common_mode_spurs, sign-off run,
extracted core).

Specification figures
---------------------

The table gives every row of the specification and of the project's own configuration with
its minimum, its typical (tt) value and its maximum over the sign-off corners, and over the
20 mismatch samples where a row has them. The source column says whether a figure comes from
the model, a schematic run, a run with the extracted core, or the routed or drawn layout.
``make datasheet-tables`` writes it from the last sign-off run of ``make test``.

.. include:: spec_figures.rst

Phase noise
-----------

The phase noise is a Leeson estimate from .noise of the tank and pair, with the upstream bias
on vq, each of the core's own bias groups (MX on each side, the tail MT and the replica sinks
MB), both varactor gate networks and vctrl added as powers, at a 1 MHz offset, tt,
vctrl = vdd/2 and hold high (noise bench, extracted core). ngspice has no periodic noise
analysis, so every part is a quasi-static estimate. The benches guide gives the method. P is the
macro's supply power in the same bench. FOM = -L + 20 log10(f0 / 1 MHz) - 10 log10(P / 1 mW),
and FOM_T adds 20 log10(TR / 10%) with the specification's tuning range TR of 600 MHz to
1200 MHz, which is 66.7% of its centre.

===== ======== ====== ======== ====== ====== ====== ====== ====== ====== ====== ====== ======
Code  f0 (MHz) Tank   Upstream MX     MT     MB     Varac. vctrl  Total  P (mW) FOM    FOM_T
                      (vq)     (both) (tail) (both) gates
===== ======== ====== ======== ====== ====== ====== ====== ====== ====== ====== ====== ======
0     538.5    -96.3  -103.2   -91.3  -102.1 -125.7 -112.8 -120.3 -89.6  3.44   138.9  155.4
4     884.6    -100.8 -103.3   -91.3  -102.8 -110.9 -111.4 -119.1 -90.3  5.68   141.7  158.2
7     1043.7   -101.4 -104.4   -92.1  -103.3 -110.9 -110.3 -118.2 -91.0  7.42   142.7  159.1
15    1288.5   -102.1 -106.4   -94.1  -104.8 -110.0 -109.6 -117.6 -92.7  11.62  144.3  160.7
===== ======== ====== ======== ====== ====== ====== ====== ====== ====== ====== ====== ======

Parts and total in dBc/Hz at 1 MHz. Runs: ``signoff sim benches/datasheet.toml noise --corner
tt --samples 0 -j 3 --at code=0,7,15`` (part of ``make datasheet-runs``) and, for code 4, the
sign-off noise bench (project row phase_noise_hold, at most -90 dBc/Hz). The MX sinks on both
sides set the total at every code. With hold low the upstream part at code 4 is -81.0 dBc/Hz
and sets the total instead. The design note 'Core bias devices in the phase noise' records the
attempts to lower the MX part.

The FM part is checked once with a tone (``make tone-check``, extracted core). A 5 MHz tone of
106 uV on vq, with hold high at code 4, gives sidebands of -28.04 dBc on outp - outn, and
narrowband FM with the noise bench's K of 3697 MHz/V predicts -28.12 dBc, 0.08 dB away. The
peak deviation read from the zero crossings is 3.72 MHz/V of tone.

Supply current with en low
--------------------------

With en low every static path is off: the reference, band DAC, tail, buffers, the divider's
squaring drivers and the varactors' gate-bias dividers, and div is held low. What remains is
leakage. The current is taken 2.1 us after en falls on the running macro, averaged over its
last 0.5 us (powerdown bench, ``signoff sim benches/datasheet.toml powerdown --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot``, code 15, vctrl = vdd/2, extracted core). ff_hot is fast,
1.98 V and 85 C with the resistors low, where leakage is largest.

========= ============ =========================
Corner    Current (nA) div while en is low (mV)
========= ============ =========================
tt        8.4          0.0006
ss_hot    16.0         0.002
ss_cold   4.5          0.001
ff_cold   4.7          0.0004
ff_hot    586          0.06
========= ============ =========================

The figures include the leakage of the bias filter.

The tank nodes still settle 2 us after the fall, so the figures move by about 2 nA from one
0.5 us span to the next. While en is low the varactor gates rest at vdd, and at the next enable
they fall to their bias in about 30 ns, which kicks the tank's common mode and gives the start-up
a larger seed than the 1 mV of the benches. The design note 'Supply current with en low' gives
the cause, the fix and the share of each block before the bias filter.

Model
-----

``model/plavix_vco_model.sv`` gives div = f / 8 with

- I(code) = 1 + 0.6 code, the band DAC's current relative to its base,
- f_centre = f0 exp(a1 ln I + a2 (ln I)^2) (1 + kv (vdd - 1.8 V)),
- f = f_centre sqrt(C(vdd/2) / C(vctrl)), with C(v) = 1 + m tanh((v_mid - v) / vs),
- v_mid = v0 + km (vdd - 1.8 V), because the varactor's gate bias comes from vdd,
- m = (m0 + m1 ln I + m2 (ln I)^2) (1 + kd (vdd - 1.8 V)).

div starts 60 ns after en rises, stays low while en is low, and reads code, vctrl and vdd at
every edge. The model also takes hold. While hold is high and en has been high for 1 us, the
band current follows the code through a first-order lag of Rf Cf (parameter FILTER_TAU_S,
3.8 us by default), applied to I itself at every evaluation. Otherwise it follows the code at
once. The logic testbench ties hold to done.

The model bench fits the parameters by least squares at each corner from 30 transistor runs of
the macro, among them codes 0, 5 and 15 at vctrl = 0 and vdd at the two other supplies of the
1.62 V to 1.98 V range, and compares it with 34 runs that the fit did not use: the middle of
every other code, the band edges of codes 1, 7, 8 and 14, code 7 at vdd/4 and 3 vdd/4, and codes
3 and 11 at vctrl = 0, vdd/2 and vdd at the other two supplies (benches, model). The
parameters of the last sign-off run:

.. include:: model_parameters.rst

Typical curves
--------------

.. image:: band_tuning.png

Frequency against vctrl for all 16 codes at tt, with the lowest and highest band ends of the
slow cold and fast cold corners marked (band bench, extracted core, ``make datasheet-runs``;
``make datasheet-plots`` draws it).

.. image:: startup_code0.png

Start-up from en at code 0, vctrl = 0, ss_cold: 90% of the final swing at 54.4 ns (startup
bench, extracted core, ``make datasheet-runs``).

.. image:: phase_noise.png

Phase noise estimate against offset at codes 0, 7 and 15, tt (noise bench, extracted core,
``make datasheet-runs``).

.. image:: core_layout.png

The drawn core, 11007 um2 (``make layout-plot``).

Frequency plan
--------------

.. image:: band_edges.png

Band edges at codes 0, 1, 7, 14 and 15: the shaded area runs from vctrl = 0 to vctrl = vdd
and the points are f(vdd/2). Schematic, from the ``make plan`` run (band bench, 60 runs);
``make figures`` draws it with ``doc/plot_plan.py``.

The band edges, the local exponent and the position of f(vdd/2) at every corner are in the
frequency plan. The sign-off run's table of every row at every corner is written
to ``build/signoff/plavix/spec/table.md`` by ``make test``.
