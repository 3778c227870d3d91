* Plavix top

.subckt plavix vdd vss en hold code0 code1 code2 code3 vctrl vres outp outn div

* Bias
xref vdd vss en iref reference
xdac vdd vss en code0 code1 code2 code3 iref vn band_dac
xfilter vdd vss en hold iref vn vq bias_filter

* Oscillator
xcore vdd vss tp tn vq vres vctrl en core

* Output buffers
xbufp vdd vss en tp outp buffer
xbufn vdd vss en tn outn buffer

* Divider on outp, dummy driver on outn
xdiv vdd vss en outp outn div divider

* Estimated wire loads
* vq runs from the filter beside the DAC to both inductors and the tail, about 150 um.
cwire_iref iref vss 5f
cwire_vq vq vss 20f
* tp and tn run from the core to both buffers, about 80 um each.
cwire_tp tp vss 10f
cwire_tn tn vss 10f
cwire_outp outp vss 15f
cwire_outn outn vss 15f
cwire_div div vss 5f
.ends plavix
