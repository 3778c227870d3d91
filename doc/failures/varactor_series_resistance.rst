Varactor tuning folded back with long gates
===========================================

The first varactor had one 20 um by 5 um gate. Frequency rose from vctrl = 0 to vdd/2 and then
stayed flat, and in one run it fell. A small-signal run of the bare device showed why: the
kit model's well resistance grows with the gate length and in depletion, so at 100 MHz the
series resistance reached 2.7 kohm against 6.9 kohm of reactance, a Q near 2.5. The tank
then saw a lossy, compressed capacitance.

The varactor is now ten repeated 20 um by 0.5 um cells. Their series resistance is 35 to 72
ohm at 1 GHz over the C-V curve, and the ratio Cmax/Cmin is about 5.8. Run: scratch AC sweep
of cap_var_lvt at tt, schematic.
