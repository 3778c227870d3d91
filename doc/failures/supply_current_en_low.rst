Supply current with en low
==========================

With en low the reference, band DAC, tail and buffers are off, the divider opens its squaring
drivers and parks div low, and an nfet footer opens each varactor gate-bias divider in the
core. What is left is leakage: 7.6 nA at tt and 0.47 uA at ff_hot (ff, 1.98 V, 85 C).

Cause
-----

The divider's self-biased squaring inverter and the identical dummy driver on outn had no
enable. With the buffers off they rested at their trip point and conducted from vdd to vss.
With its clock stopped, the divider's TSPC nodes moved on leakage alone, so a latch stage
oscillated for about 8 us after power-up and the current still crept by 2% at 40 us. The
powerdown bench of that time (40 us from power-up with en low, code 15, extracted core) gave
372.5 uA at tt, 111.0 uA at ss_cold, 183.3 uA at ss_hot and 723.4 uA at ff_cold, about 231 uA
of it in the divider at tt and 142 uA in the core.

Fix in the divider
------------------

The divider takes en as its third pin (``divider vdd vss en outp outn div``). An lvt nfet
footer under each squaring inverter opens its path to vss with en low. The footer is 3 um
(twice Mp2) under the self-biased inverter and 1.5 um under the second inverter, so the two
trip points still match. Minimum pfets hold gate_p and edge_p at vdd with en low, which stops
clock low and leaves swing_p at vdd through the feedback resistor. Series switches in the
self-bias path were tried first and moved the self-bias off the trip point (down to 2.5 GHz),
so the footers are placed at the source instead.

While its clock is low, a TSPC stage drives its latch and precharge nodes and only its output
floats, so one minimum switch on each stage output parks the counter. Nfets on the inverted en
(net idle) hold half and quarter low, and a pfet holds eighth high, so div is low. Every gate
of the divider then rests at a rail instead of moving on leakage. The dummy driver on outn
carries the same footers and switches, so tp and tn still see the same load.

Fix in the core
---------------

Each varactor's divider (R1, R2 and the diode-connected lvt nfet MD, about 71 uA from vdd)
gets an nfet_01v8 footer of 4/0.15 um under MD, with its gate on en. Its drop of 8 mV moves
the varactor gate bias by 2.4 mV to 4.3 mV over the corners (operating point of the schematic
varactor). With en low the gates rest at vdd, which changes the start-up (design note
'Start-up growth after the varactor bias footer').

Bench
-----

The powerdown bench now takes the current from a running macro. en rises at 2 ns with a 1 mV
seed on the tank, the macro runs at code 15 and vctrl = vdd/2, en falls at 300 ns, and the run
ends 2.1 us later. idle_ua is the supply current averaged over the last 0.5 us, and div_max_mv
the highest div voltage over the same span. The bench prints them only when the output held
at least 300 mV and div toggled rail to rail before en fell. The figure comes from the
transient, because a failed operating point would silently become a transient one.

Figures
-------

With both fixes, the supply current 2.1 us after en falls is (``signoff sim
benches/datasheet.toml powerdown --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2``,
extracted core with the footers, the other blocks as schematics):

========= ========== ============
Corner    idle_ua    div_max_mv
========= ========== ============
tt        0.0076     0.0017
ss_hot    0.0136     0.0032
ss_cold   0.0045     0.0004
ff_cold   0.0045     0.0001
ff_hot    0.473      0.062
========= ========== ============

The figures below are from the divider fix alone, before the core's footers, and show where
the current went. Supply current 2.1 us after en falls, with the schematic divider, buffers, reference and
band DAC and the extracted core (``signoff sim benches/datasheet.toml powerdown --corner
tt,ss_hot,ss_cold,ff_cold -j 2``). The parts come from a copy of the top netlist that feeds
each block through its own 0 V source, run on the same bench.

========= ========== ========== ======== ========= ========== ==========
Corner    idle_ua    Core (nA)  Divider  Buffers   Reference  Band DAC
                                (nA)     (nA)      (nA)       (nA)
========= ========== ========== ======== ========= ========== ==========
tt        141.66     141674     1.92     -11.2     0.04       1.92
ss_hot    98.77      98772      4.73     -15.9     0.11       3.83
ss_cold   101.26     101260     0.17     0.23      0.03       1.01
ff_cold   198.92     198930     0.53     -5.34     0.05       1.09
========= ========== ========== ======== ========= ========== ==========

The buffers' share is negative because the tank nodes still rise 2.1 us after the fall (tp at
1.53 V and 19 mV/us at tt). The rise couples through the two input MIMs of about 0.29 pF into
the buffer gates, and their park pfets return about 11 nA to vdd. The same settling makes the
total fall by 35 nA from one 0.5 us span to the next at tt. On the same bench the divider
without en drew 216.7 uA at tt and the macro 358.4 uA. The divider's own nodes rest within
0.1 mV of their rails, and the footer nodes float near 1.5 V.

The divider still divides by exactly 8 with en high.

====================================================== ============== ============== ===========
Figure                                                 Without en     With en        Netlist
====================================================== ============== ============== ===========
Divider ratio at 2.5 GHz, tt, ss_cold, ss_hot, ff_cold 8.000          8.000          schematic
Divider power at 2.5 GHz, tt                           0.447 mW       0.449 mW       schematic
Fastest of 3.4, 3.6 and 3.8 GHz divided, ss_cold       3.6 GHz        3.4 GHz        schematic
Ratio at 400 MHz, ss_cold                              8.000          8.000          schematic
Whole macro, code 15, vctrl = vdd, tt: div_ratio       8.000          8.000          extracted
Whole macro, code 15, vctrl = vdd, tt: f               1431.5 MHz     1431.5 MHz     extracted
Whole macro, code 15, vctrl = vdd, tt: power           11.213 mW      11.217 mW      extracted
Buffer swing, code 15, vctrl = vdd, ss_cold            1385.4 mV      1384.1 mV      extracted
====================================================== ============== ============== ===========

"Extracted" means the extracted core with the other blocks as schematics. Runs:
``signoff sim signoff/plavix.toml divider --corner tt,ss_cold,ff_cold,ss_hot``, the same at
ss_cold with ``--at fin=0.4e9,3.0e9,3.2e9,3.4e9,3.6e9,3.8e9``, ``whole --corner tt --at
code=15 --at vctrl_frac=1``, ``buffer --corner ss_cold --at code=15 --at vctrl_frac=1`` and
``powerdown --corner tt``, all with ``--samples 0``. The columns without en come from the same
benches on a copy of the previous divider netlist.

The powerdown bench takes about 39 s of CPU time at tt, 29 s at ss_hot, 30 s at ss_cold and
74 s at ff_cold. Its largest step is 1 ns, and the error control keeps the running part near
60 ps. A 2.3 us run capped at 10 ps gave 141.69 uA over its last 0.5 us at tt, against
141.67 uA with the 1 ns cap, and took 399 s.
