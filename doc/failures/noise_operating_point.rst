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
