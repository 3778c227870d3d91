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
from a bench that holds no core are schematic.

Operating conditions
--------------------

============== ============================ ==========================================
Quantity       Range                        Note
============== ============================ ==========================================
vdd            1.62 V to 1.98 V             one domain, vss = 0
Temperature    -40 C to 85 C
vres           vdd                          the datasheet condition for every figure
vctrl          0 V to vdd                   frequency rises with vctrl
Load           100 fF per side on outp/outn 15 fF of wire is inside the macro
============== ============================ ==========================================

Ports
-----

=========== ============== ==================================================================
Port        Direction      Description
=========== ============== ==================================================================
vdd, vss    supply         1.62 V to 1.98 V
en          input, CMOS    Enable, active high. Low turns the reference, DAC, tail and
                           buffers off.
code[3:0]   input, CMOS    Band code, code[0] is the LSB. A higher code gives a higher
                           frequency.
vctrl       input, analog  Fine tuning. You must settle vctrl at vdd/2 before you assert the
                           search's start, and hold it there until done rises, because the
                           search matches the band at that voltage and nothing in the macro
                           drives vctrl.
vres        input, analog  Gate of the two active resistors. Tie it to vdd.
outp, outn  output         Buffered differential output, rated into 100 fF per side
div         output, CMOS   outp divided by 8
=========== ============== ==================================================================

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
                 on a diode-connected lvt nfet, which follows the process corner.
reference        Constant-gm reference with res_high_po, start-up and enable. Its ratio
                 pair is 4 against 16 pfets of 8/1 um and its nfet mirror 16/2 um. It
                 sinks 59.2 uA from the DAC at tt, 38.4 uA at ss_cold and 60.0 uA at
                 ff_cold (bias bench, schematic).
band_dac         Elementary pfets of 1/1 um: a diode of 8, a base of 5 and binary units
                 of 3, 6, 12 and 24, so x = 3/5, into a diode of four consumer units on
                 vn, with a fast-charge path for the mirror gates.
buffer           MIM-coupled inverter (lvt pull-down) with 37 kohm res_high_po feedback
                 and an en footer.
divider          Self-biased squaring driver, two inverters and three TSPC stages, with
                 an identical dummy driver on outn.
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

Typical curves
--------------

.. image:: band_edges.png

Band edges at codes 0, 1, 7, 14 and 15: the shaded area runs from vctrl = 0 to vctrl = vdd
and the points are f(vdd/2). Schematic, from the ``make plan`` run (band bench, 60 runs);
``make figures`` draws it with ``doc/plot_plan.py``.

The band edges, the local exponent and the position of f(vdd/2) at every corner are in the
frequency plan. The sign-off run's table of every row at every corner is written
to ``build/signoff/plavix/spec/table.md`` by ``make test``.
