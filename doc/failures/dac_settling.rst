Band DAC settling at ss_cold
============================

The vn line carries about 2 pF of mirror gates, which a diode of two units charges slowly at
low current. A fast-charge follower now lifts vn until a replica reaches about 0.82 of the
code-0 unit current and then turns off. Its threshold follows the code-0 current rather than
the selected code, so at ss_cold codes 1 to 5 still take 22 ns to 23.5 ns after the reference,
against the plan's 20 ns. This is not fixed in the first cut. The start-up rows are met with
margin at tt, and the full corner figures are in the sign-off run. Run: bias at ss_cold with
code 1 to 5, schematic.
