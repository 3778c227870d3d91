Start-up seed silently ignored
==============================

The first start-up deck set both tank nodes on one .ic line with brace expressions. ngspice
expanded the expressions with spaces and then dropped the whole line without an error in a
deck of this size, so the tank started with no differential seed and oscillation grew from
numerical noise. The waveform showed v(tp) equal to v(tn) to the last digit before enable.

Every .ic now sets one node on its own line, and the start-up bench prints seed_left_mv, so
a missing seed shows up as zero. Run: startup at tt, schematic.
