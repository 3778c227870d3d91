Quiet bias
==========

The tank inductance follows the bias vq, so noise on the bias moves the frequency directly.
Once the band search has chosen its code, the code stands, and ``bias_filter`` then puts an RC
low-pass filter between the DAC output vn and vq, which feeds both active inductors and the
tail. The filter is in only while hold is high and en has been high for at least 1 us. At all
other times a transmission gate bypasses Rf, so vq follows vn, the DAC charges Cf at enable and
a code change settles as it did without the filter. With en low the bypass is on and vq follows
vn to vss, so every enable starts from the same state.

You should tie hold to the search's done and change code only with hold low. With hold high, a
code change settles in about five times Rf Cf (about 25 us).

Circuit
-------

=============== ============================================ ==================================
Device          Size                                         Role
=============== ============================================ ==================================
R1              res_high_po 0.35/328 um (1000 squares)       Rf from vn to vq
MC[15:0]        16 nfet_01v8_lvt 12/10 um, gate on vq        Cf, 1920 um2 of gate
MN1, MP1        nfet_01v8_lvt 6/0.15, pfet_01v8_lvt 10/0.35  bypass across Rf
MN10            nfet_01v8_lvt 2.2/0.15, gate on bypass_n     dummy for the bypass charge
MP2             pfet_01v8 1/16, gate on iref                 timer current
MP3             pfet_01v8 16/10, gate on the timer node      timer capacitor, about 1.3 pF
MN2             nfet_01v8 0.42/0.15, gate on en_n            empties the timer while en is low
MP4, MN3        0.42/1 inverter                              timer threshold
NAND3, inverter minimum logic                                bypass from en, hold and the timer
=============== ============================================ ==================================

Cf uses lvt gates because the lowest vq (code 0) sits only about 0.1 V above the threshold of
a standard nfet, where the gate capacitance falls away. MP2 is a long copy of one of the DAC's
diode pfets, so the timer runs only while the reference does. With en low the DAC parks iref
at vdd, MP2 is off and every other gate is static CMOS, so the filter draws no current. With
en high MP2 stops conducting once the timer node reaches vdd. The bypass uses lvt devices
because the standard pair, with the body effect at vq, gave about 2 to 3 kohm at the code-0 vq
of ss_cold.

Cf on vq
--------

Two placements were considered. In the one taken, Cf sits on vq and the bypass shorts Rf. In
the other, Cf sits on a node fed from vn through Rf at all times, and the consumers' gates are
switched from vn to that node when hold rises. The second leaves start-up untouched, but its
node has not settled to the last code when hold rises. The search writes its last code 16
reference cycles (0.5 us) before done, against Rf Cf of about 4.6 us, so the consumers would
switch onto a bias that still carries most of the last code step. Its series switch also adds
thermal noise on vq unless it is below about 50 ohm. With Cf on vq, vq equals vn when the
bypass opens, and only the switch's charge moves it.

The cost of Cf on vq is at enable, when the DAC must charge Cf and the consumers (about 16 pF)
through the bypass. The follower of the DAC's fast-charge path had its gate on the replica's
sense node, which falls gradually as vn nears 80% of the code-0 current. With Cf on vq it
tapered off near 70% of the final current, and the DAC's diode finished the charge with a
time constant of about 40 ns at ss_cold. Two minimum inverters now square up the sense node
and drive the follower's gate to vdd, and the follower is 10/0.5 um instead of 5/0.5 um. The
threshold is still 80% of the code-0 current, so the follower is off at DC as before, and the
bias bench gives the same unit current at ss_cold, code 0 (6.1904 uA) with either follower.
At code 0 vn overshoots its final value by a few tens of millivolts for some tens of
nanoseconds, which only speeds start-up. A threshold of 90% (half an elementary pfet more in
the replica) was tried and dropped, because it leaves only 10% of the current against the
DAC's mismatch before the follower stays on at DC.

Figures
-------

The leaf and bias benches hold only schematics. The start-up, power-down and noise runs
simulate the core from its capacitance-only extraction, with the other blocks as
schematics.

Leaf bench, code 0, hold high from the start (``signoff sim signoff/plavix.toml bias_filter
--corner tt,ss_cold,ff_cold`` and ``signoff sim benches/datasheet.toml bias_filter --corner
ff_hot,ss_hot``):

================================= ======= ======= ======= ======= =======
Figure                            tt      ss_hot  ss_cold ff_cold ff_hot
================================= ======= ======= ======= ======= =======
en to bypass open (us)            1.93    1.74    2.40    2.24    1.61
en falling to bypass closed (ns)  0.08    0.10    0.13    0.07    0.06
bypass resistance (ohm)           237     488     658     120     176
vq (V)                            0.701   0.686   0.736   0.721   0.678
Cf at vq (pF)                     13.81   13.55   14.01   14.22   13.69
Rf (kohm)                         330     375     353     283     300
Rf Cf corner (kHz)                34.9    31.3    32.2    39.6    38.7
vq step as the bypass opens (uV)  3       24      -33     -87     94
================================= ======= ======= ======= ======= =======

Code 0 gives the lowest vq, so Cf is smallest there. The vq step decays through Rf with Rf Cf.
At code 0 it stays within 122 uV at every corner run here, which moves f by 0.05% near
900 MHz. The step grows with the code: 357 uV at code 15, ff_hot, and 218 uV at code 15, ss_hot
(``signoff sim benches/datasheet.toml bias_filter --corner ff_hot --at code=0,4,8,15`` and the
same at ss_hot in ``signoff/plavix.toml``).

Start-up from en to 90% of the final buffer swing, in ns (``signoff sim signoff/plavix.toml
startup --corner tt,ss_hot,ss_cold,ff_cold``, with ``--at code=0 --at vctrl_frac=0``, ``--at
code=15 --at vctrl_frac=1`` and ``--at code=0,15 --at vctrl_frac=0 --at hold=1``). The
runs with hold high stand for a system that ties hold to done, which stays high while en is
low. The last row is the startup_hold row's point.

================================ ======= ======= ======= =======
Point                            tt      ss_hot  ss_cold ff_cold
================================ ======= ======= ======= =======
code 0, vctrl = 0, hold low      59.0    77.3    81.3    51.2
code 0, vctrl = 0, hold high     59.0    77.2    81.3    51.1
code 15, vctrl = vdd, hold low   39.7    54.4    65.0    31.2
code 15, vctrl = vdd, hold high  39.7    54.4    64.9    31.2
code 15, vctrl = 0, hold high    42.8    57.7    83.1    33.7
================================ ======= ======= ======= =======

The growth rate at ss_cold, code 0, is 1.9e8 /s (the startup_growth row asks for at least
1e8 /s). Over the 20 mismatch samples at ss_cold, code 0, start-up takes 74.1 ns to 93.8 ns
(``signoff sim signoff/plavix.toml startup --corner ss_cold --at code=0 --at vctrl_frac=0
--samples 20``), and 6 of the 20 samples give no growth rate, as in the pending
startup_growth_mismatch row. The bias bench, which now loads vn with the filter (hold low) and 3.3 pF of consumer
gates on vq, takes the unit current within 10% of its final value in 112.0 ns at ss_hot and
123.7 ns at ss_cold at code 0, and in 119.8 ns and 169.1 ns at code 15 (``signoff sim
signoff/plavix.toml bias --corner tt,ss_hot,ss_cold,ff_cold --at code=0,15``). At code 15
and ss_cold the bypass is slowest, because vq sits where both lvt devices are weak.

With en low the macro draws 8.4 nA at tt (``signoff sim signoff/plavix.toml powerdown
--corner tt``).

Noise
-----

A .noise run of the macro at its operating point (the noise bench's set-up, with the output
on vq) at code 4, tt, gives 2.62 nV/rtHz on vq at 1 MHz with hold high against 33.6 nV/rtHz
with hold low, and 31.2 against 69.6 nV/rtHz at 100 kHz. At 1 MHz this is in line with the
thermal noise of Rf on Cf and the consumers plus the DAC's noise times the corner over the
offset, so res_high_po makes its noise here. In the noise bench with hold high (code 4, tt, extracted
core, ``signoff sim signoff/plavix.toml noise --corner tt``) the upstream part is -103.3 dBc/Hz
against -81.0 dBc/Hz with hold low, and the total is -90.3 dBc/Hz, set by the core's own MX
groups.

Attempts
--------

1. Bypass of standard devices (nfet 4/0.15, pfet 8/0.15). The body effect at vq left about
   2 kohm at ss_cold, code 0, and start-up there took 191.7 ns with a growth rate of
   1.3e8 /s.
2. lvt bypass of 10/0.15 and 16/0.35 um without a dummy. Start-up at ss_cold, code 0, took
   104.3 ns, but the vq step reached -311 uV at ss_cold and -551 uV at ff_cold.
3. The same bypass with a 4 um dummy and the DAC follower with its inverters gave 70.7 ns at
   ss_cold, code 0, but a vq step of -172 uV at ff_cold and 169 uV at ff_hot. The smaller
   bypass and dummy above keep the step within 122 uV at code 0 and cost 10.6 ns of start-up
   there.
