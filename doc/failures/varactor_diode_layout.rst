Varactor bias diode shorted to vctrl
====================================

The first drawing of the diode under each varactor's bias divider placed it at the foot of the
resistor column, 0.7 um above the guard ring, like the resistors before it. Its drain rose to
R2 on metal 2, and the via on the drain column overlapped the metal 2 vctrl bus that runs
1.2 um to 1.8 um above the ring. LVS (``signoff run signoff/core.toml``) reported the diode's
gate, drain and both R2 ends on the vctrl port, and both diodes merged into one device.

The diode now sits 1.1 um above the ring, so the drain's via and metal 2 keep 0.37 um from the
bus. Only the source riser on metal 1 and the ring contact cross the bus. LVS matches, and the
only Magic DRC items left are those of the varactor gates (pending row on licon.16).
