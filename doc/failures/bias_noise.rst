Bias noise dominates the phase noise
====================================

The first estimate of phase noise counted only the tank and pair (-98.3 dBc/Hz at 1 MHz from
891 MHz). The bias vn sets the inductance, so its noise at the offset moves f directly. The noise
bench now adds that term and the vctrl source's, each as 20 log10(v_n K / (sqrt(2) fm)) with the
.noise density v_n on the node and K the slope of f against that node from two kicked
transients with a small DC step, and sums the parts as powers.

================================ ===================== =====================
Figure (tt, vctrl = vdd/2)        First cut, code 3     Resized, code 4
================================ ===================== =====================
carrier                          890.8 MHz             910.7 MHz
vn noise at 100 kHz / 1 MHz      274 / 110 nV/rtHz     168 / 75 nV/rtHz
df/dvn                           4132 MHz/V            4041 MHz/V
tank and pair                    -98.3 dBc/Hz          -98.5 dBc/Hz
bias                             -69.9 dBc/Hz          -73.4 dBc/Hz
vctrl source (1 kohm)            -117.2 dBc/Hz         -117.4 dBc/Hz
total                            -69.9 dBc/Hz          -73.4 dBc/Hz
================================ ===================== =====================

Most of the vn noise is flicker noise of the reference's nfets and the DAC's diode. The larger
reference and DAC devices of the second pass bought 3.6 dB, so the stretch row (at most
-85 dBc/Hz) was missed by about 12 dB and the -91 dBc/Hz budget for the bias term (Design plan, Phase noise) by about 18 dB.

Attempts
--------

The first two columns came from an operating point that ngspice reached only through its
transient fallback, a point on the swing rather than the DC point, so they are rough.

1. Second pass: larger reference and DAC devices for matching, which also cut the flicker noise
   (second column against the first).
2. Re-centred for the drawn core: an nfet mirror of 16/2 um in the reference, four consumer
   units in the vn diode and half again the reference current. It gives -78.9 dBc/Hz at code 4
   on the extracted core at the true operating point (table below).
3. A filter on the reference output, shorted during start-up. A .noise run of the reference and
   DAC with the bias bench's load (tt, code 4, vn at 1 MHz) split the 43.0 nV/rtHz of the
   committed design into the reference's nfet mirror MN2 and MN1 (30.4 and 16.5 nV), the DAC's
   vn diode (18.0 nV), the output copy MN3 (9.8 nV) and the reference's pfets (8.4 and 6.3 nV),
   summed as powers. Only the reference's output has to settle once, after en, and never on a
   code change, so the gates of MN3 were put behind a series resistor with a transmission gate
   across it, closed while en is low and for about 150 ns after it rises (a long pfet charging
   a gate capacitor), with a half-size dummy to take back the gate's charge as it opens.

   With 2.9 Mohm of res_xhigh_po and only MN3's 0.37 pF, vn noise fell to 21.3 nV/rtHz and
   start-up stayed inside the split (reference and DAC 58.6 ns at ss_hot, code 0). That figure
   is false, because ngspice's res_xhigh_po makes no noise (its four segments gave 0.37 nV
   each). With res_high_po, which does, 600 kohm alone gave 60 nV, worse than no filter, and
   the filter only beats the reference's own noise once a gate capacitor of about 3.4 pF is
   added (22.8 nV with 600 kohm). The reference must then charge that capacitor through the
   bypass, and it settled in 154 ns at ss_hot, code 0, against the 60 ns of the start-up
   split and the bias_startup limit of 100 ns (77 ns with 0.86 pF). The filter was therefore
   not taken into the design.

   Runs: the .noise split and the transient checks are scratch decks of the bias bench at tt
   and ss_hot with the candidate reference netlisted beside it; the sign-off noise bench on the
   extracted core gave -84.9 dBc/Hz at tt, code 4 with the res_xhigh_po filter, which is the
   false figure above.

With the committed reference and DAC the noise bench now reaches its operating point on the
extracted core (design note 'Noise bench without an operating point'). At tt and vctrl = vdd/2
it gives, at 1 MHz:

====== ======== ========== ========= ======== ========= ========
Code   Carrier  vn noise   df/dvn    Tank     Bias      Total
====== ======== ========== ========= ======== ========= ========
0      544 MHz  31.5 nV    3934      -96.0    -81.1     -81.0
4      890 MHz  43.0 nV    3734      -100.6   -78.9     -78.9
7      1049 MHz 50.8 nV    3368      -101.3   -78.4     -78.3
15     1301 MHz 69.0 nV    2502      -101.9   -78.3     -78.2
====== ======== ========== ========= ======== ========= ========

vn noise is in nV/rtHz, df/dvn in MHz/V and the parts in dBc/Hz. The vctrl part is -117.5 to
-119.8 dBc/Hz. Run: ``signoff sim signoff/plavix.toml noise --corner tt --at code=0,4,7,15``,
extracted core. The stretch row (at most -85 dBc/Hz) is missed by 6 dB and the bias term's budget of -91 dBc/Hz
for the bias term by 12 dB.

What is left is the DAC's vn diode and the output copy, both of which every consumer follows
at any code. A filter on vn itself would have to pass a code change within the search's settle
time of 16 reference cycles (500 ns) to about 0.1 mV, which puts its pole above 2 MHz, where it
does nothing at a 1 MHz offset. Larger diode units need a DAC current that grows with their
area, and the reference and DAC already take 0.93 mW against the 0.5 mW budget (design note
'Reference and DAC power').

Fixed by the quiet-bias hold mode (design note 'Quiet bias'). Once the code stands, the filter
goes in and the bias on vq falls to 2.6 nV/rtHz at 1 MHz, so the upstream part is -103.3 dBc/Hz
at code 4, tt, with hold high, and the total of -90.3 dBc/Hz meets the stretch row (noise bench,
sign-off run, extracted core). With hold low the figures above still hold. The MX sinks now set
the total (design note 'Core bias devices in the phase noise').
