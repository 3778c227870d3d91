Supply current with en low
==========================

With en low the macro still draws 372.5 uA at tt, 111.0 uA at ss_cold, 183.3 uA at ss_hot and
723.4 uA at ff_cold (powerdown bench, 40 us from power-up with en low, code 15, extracted
core). A run with the blocks on separate supplies at tt puts about 231 uA in the divider and
142 uA in the core. The reference, band DAC and buffers draw nanoamperes.

The divider's self-biased squaring inverter and the identical dummy driver on outn have no
enable. With the buffers off they rest at their trip point and conduct from vdd to vss. The
core's share flows in the varactors' gate-bias dividers, which sit on vdd with no switch. With
its clock stopped, the divider's TSPC nodes move on leakage alone, so a latch stage oscillated
for about 8 us after power-up and the current still creeps by 2% at 40 us at tt.

The fix is an en input on the divider that opens the squaring drivers and parks div low, and
a switch in series with each varactor bias divider, which needs a change to the drawn core.
Neither is in the design yet. No row of the specification limits the current with en low, so
it stays a datasheet figure with this note.

A candidate divider has been simulated but not committed, because it has not been through a
sign-off run. It puts an lvt nfet footer under each squaring inverter (twice Mp2's width under
the self-biased one, half that under the second, so the trip points still match) and minimum
pfets that hold the driver's gates at vdd, and minimum devices park the TSPC stages with div
low. With en low it draws 141.5 uA at tt and 198.9 uA at ff_cold, of which the divider takes
1.8 nA and 0.4 nA, so the rest is the varactor bias. The divider still divides by 8 at 2.5 GHz
at every corner, the whole bench at code 15 keeps its ratio, frequency and power (11.228 mW
against 11.224 mW at tt), and the buffer swing at ss_cold is 1385.2 mV against 1386.5 mV. The
fastest input it divides at ss_cold falls from 3.6 GHz to 3.4 GHz. Series switches in the
self-bias path were tried first and moved the self-bias off the trip point (down to 2.5 GHz).
Runs: divider, whole, buffer and powerdown benches with the candidate netlist, schematic
divider and extracted core. The noise, start-up, band and model benches were not run with it.
