Noise bench without an operating point
======================================

The noise bench needs the operating point of the enabled macro. Gmin and source stepping both
failed there, because the reference also has a zero-current state, and the transient fallback
then took minutes. Two more faults hid behind it: the deck's .save list stopped ngspice from
keeping any noise data, and the differential probe current ran from tp into tn, so the tank
impedance came out with its sign reversed and a negative capacitance.

The bench now gives nodesets for the tank, the reference and the DAC output, saves only the
tank nodes for the AC and transient runs that follow the noise run, and takes the impedance as
v(tn) - v(tp). The measure refuses a negative capacitance or noise. Run: noise at tt,
schematic.

The stepping failed because of the divider, on the schematic core as well as on the extracted
one. Its input is MIM-coupled, so at DC its clock stands still and the outputs of its three TSPC
stages hold only leakage, on which Newton crept for hundreds of iterations after every analog
node had converged, and the transient fallback then ran the oscillating macro for many minutes
towards a point of the swing instead of the DC point. The bench now ties those outputs to ground
through noiseless 1 Gohm resistors and turns the fallback off, and the measure fails unless vn at
the operating point lies within 2 mV of its mean over the carrier transient (0.1 mV at codes 0,
4, 7 and 15), so a run takes about a minute. Run: noise at tt, codes 0, 4, 7 and 15
(``signoff sim signoff/plavix.toml noise --corner tt --at code=N``), extracted core.
