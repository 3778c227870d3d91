Varactor gate bias wandered during short runs
=============================================

With a 45 kohm bias resistor, and later a 12 kohm one fed from a 24 kohm divider, the
varactor gate drifted by 0.1 V during 60 ns kicked runs. The gate node is isolated by the
4.4 pF coupling capacitor, so when the oscillation grows, the nonlinear varactor charge moves
the gate's mean voltage, and it recovers only with the time constant of the bias path and
the coupling capacitor, 140 ns to 190 ns. Band runs of 40 ns then measured a tuning curve
that the VCO does not have in steady state, and the position of f(vdd/2) moved by up to 30%
of the band between corners.

The divider became 5 kohm over 7.5 kohm (a 3 kohm source) with 1.5 kohm to the gate, which
settles in about 25 ns. Run: scratch core runs with an ideal bias at tt, ss_cold and ff_cold,
schematic. The divider that now follows the process corner (design note on f(vdd/2)) keeps
this settling at 23.3 ns with 71 uA per varactor at tt.
