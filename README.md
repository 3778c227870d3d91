# Plavix

Plavix is a compact wideband VCO hard macro on SKY130 for the local oscillator of a sub-GHz
transceiver. It covers 600 MHz to 1.2 GHz in 16 overlapping bands without a spiral inductor.
The tank inductance comes from two feedback-resistor active inductors on an NMOS
cross-coupled pair. A 4-bit band DAC sets their bias, and MIM-coupled varactors on vctrl tune
within the band. Resistive-feedback inverters buffer the tank, and a TSPC divide-by-8 gives
div for a band-search counter.

```
            vdd
     +-------+--------------------------------+
     |       |                                |
 [reference]-+-> [band_dac] --vn-->   [active_inductor] x2   (vres: active-resistor gate)
  en, start-up    code[3:0]                 |      |
                                     tp  o--+      +--o  tn      [varactor] x2, MIM-coupled,
                                            |      |             well on vctrl
                                         [cross_pair + tail]  <-- tail bias vn
                                            |
                                           vss
 tp -> [buffer] -> outp ---> [divider: driver + TSPC /2 /2 /2] -> div
 tn -> [buffer] -> outn ---> [dummy driver]
```

This is the first cut: every analog block is transistors, sized by hand and a few runs at
the typical corner, and judged at every corner. The core is not drawn yet, and the band-search
logic and the real-number model are not built yet.

## Results at the typical corner

Every figure is from the schematic with estimated wire loads (tt, 1.8 V, 27 C). The whole,
start-up, band, pair and buffer figures are the whole macro with the rated loads.

| Figure | Limit | Value | Corner | Run |
|---|---|---|---|---|
| Divide ratio, codes 0, 7 and 15 at vctrl = vdd/2 | 7.98 to 8.02 | 8.000 | tt | `make typical`, schematic |
| Frequency at vctrl = vdd/2, codes 0, 7, 15 | | 658, 1088, 1358 MHz | tt | `make typical`, schematic |
| Power at code 15, vctrl = vdd | at most 20 mW | 9.11 mW | tt | `make typical`, schematic |
| Start-up to 90% of final swing, code 0, vctrl = 0 | at most 200 ns | 19.6 ns | tt | `make test`, startup bench, schematic |
| Start-up to 90% of final swing, code 15, vctrl = vdd | at most 200 ns | 11.8 ns | tt | `make test`, startup bench, schematic |
| Code 15 at vctrl = vdd | at least 1200 MHz | 1552 MHz | tt | `make test`, band bench, schematic |
| Code 0 at vctrl = 0 | at most 600 MHz | 524 MHz | tt | `make test`, band bench, schematic |
| Narrower band span, pairs 0-1 and 7-8 | at least 10% | 31.6% | tt | `make test`, pair bench, schematic |
| Overlap, pairs 0-1 and 7-8 | at least 20% | 65.9% | tt | `make test`, pair bench, schematic |
| Buffer differential peak, code 15, vctrl = vdd | at least 300 mV | 1700 mV | tt | `make test`, buffer bench, schematic |
| Reference start-up from zero current | at most 100 ns | 6.4 ns | tt | `make test`, bias bench, schematic |
| Buffer loop phase margin | at least 45 deg | 95 deg | tt | `make test`, loop bench, schematic |
| Phase noise at 1 MHz from 891 MHz, Leeson estimate from .noise (stretch) | at most -85 dBc/Hz | -98.3 dBc/Hz | tt | `make test`, noise bench, schematic |

The slow and fast corners, the mismatch samples and what is still missed are in the sign-off
run that `make test` starts, and every row that fails is listed in `signoff/pending`. The
first-cut frequency plan over the corners is in `doc/frequency_plan.rst`, the ports and
operating conditions in `doc/datasheet.rst`, and the design review in
`doc/design_review.rst`.

## Tools

The project needs ngspice, xschem with the SKY130 PDK under `$PDK_ROOT`, Python 3 with NumPy
and pytest, GNU make, and the sign-off command `signoff`. `signoff run` judges the design
against the specification's rows at every corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in
`signoff/pending`, which is what a first cut gives.

## Use

On a fresh machine, two commands do everything, set-up included:

```
make typical   # whole circuit at tt: frequency, divide ratio and power at codes 0, 7 and 15
make test      # measure tests, then the whole sign-off run
```

`bash .ci/run` installs what the project uses, builds from source and runs `make test`.
`make plan` reruns the first-cut frequency plan (60 band runs), `make figures` prints its
tables and redraws the datasheet's band-edge plot from it (matplotlib), and
`make divider-sweep` runs the divider over frequency at ss_cold. None of the three is part
of CI.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | core and top, hand-written SPICE with estimated wire loads |
| benches/ | ngspice decks, their shared drive and the waveform measures |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measures |
| doc/ | datasheet, frequency plan, design review and design notes |
