Self-biased inverters at ss_cold
================================

At ss, 1.62 V and -40 C the pfet_01v8 threshold is 0.86 V to 0.90 V and the nfet_01v8
threshold 0.82 V, so a self-biased inverter made of the two sits in subthreshold at its trip
point. The buffer gave no useful gain and the divider's squaring driver did not toggle at
1.8 GHz.

Both use nfet_01v8_lvt for their pull-down devices. The buffer then gives 209 mV single-ended
peak at 1.5 GHz at ss_cold with a 150 mV input, and the divider divides by 8 up to 3.6 GHz
there. Runs: scratch buffer transients and the divider bench at ss_cold, schematic.
