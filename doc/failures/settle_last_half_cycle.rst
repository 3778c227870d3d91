Settle time lost on the last half cycle
=======================================

The first settle measure took the peak of every stretch between zero crossings, including
the partial half cycle at the end of the run. Its peak was below 90% of the final envelope,
so the output never counted as settled and no settle_ns was printed for a VCO that had
settled at 22 ns.

cycle_peaks now leaves out the partial half cycles at both ends of the run. The tests cover
a growing, limited sine whose settle time is known. Run: startup at tt with a scratch bias,
schematic.
