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
Neither is built. No row of the specification limits the current with en low, so it stays a
datasheet figure with this note.
