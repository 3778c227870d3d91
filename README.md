# Plavix

Plavix is a compact wideband VCO hard macro on SKY130 for the local oscillator of a sub-GHz
transceiver. It covers 600 MHz to 1.2 GHz in 16 overlapping bands without a spiral inductor.
The tank inductance comes from two feedback-resistor active inductors on an NMOS
cross-coupled pair. A 4-bit band DAC sets their bias, and MIM-coupled varactors on vctrl tune
within the band. Once the band is chosen, hold puts a low-pass filter into that bias, so that
its noise no longer sets the phase noise. Resistive-feedback inverters buffer the tank, and a
TSPC divide-by-8 gives div for a band-search counter.

```
            vdd
     +-------+------------------------------------------------------+
     |       |                                                      |
 [reference]-+-> [band_dac] -vn-> [bias_filter] -vq-> [active_inductor] x2   (vres: active-resistor gate)
  en, start-up    code[3:0]        hold, en            |      |
       ^             ^                          tp  o--+      +--o  tn   [varactor] x2, MIM-coupled,
       |             |                                 |      |          well on vctrl
       |             |                              [cross_pair + tail]  <-- tail bias vq
       |             |                                 |
       |             |                                vss
       |             |   tp -> [buffer] -> outp ---> [divider: driver + TSPC /2 /2 /2] -> div
       |             |   tn -> [buffer] -> outn ---> [dummy driver]                        |
       |             |                                                                     |
       |             +------ code[3:0] --- [plavix_search] <-------------------------------+
       |                                    clk (32 MHz), start, target[12:0]
       en                                   -> busy, done (drives hold), range_error

 Model: [plavix_vco_model] takes en, hold, code, vctrl and vdd and gives div, with its parameters
 fitted at each corner from transistor runs of the macro.
```

Every analog block is transistors. The core (both active inductors, the pair and tail, both
varactors with their coupling MIMs) is drawn in Magic, and every macro figure simulates its
extraction. The band search (`rtl/plavix_search.sv`) is synthesisable SystemVerilog that goes
through the stock OpenROAD flow on sky130_fd_sc_hd, and the timed real-number model
(`model/plavix_vco_model.sv`) is fitted at each corner from transistor runs of the macro and
runs the search in Icarus.

## Results

The figures are the worst over the sign-off corners (tt; ss at 1.62 V and -40 C or 85 C;
ff at 1.98 V and -40 C) and over the 20 mismatch samples where a row has them, from the timed
sign-off run of `signoff/plavix.toml` and `signoff/core.toml` in the working tree of this
release. "Extracted" means the core comes from its capacitance-only extraction, with the
reference, band DAC, bias filter, buffers and divider as schematics and 10 fF of wire on each
tank node. The start-up bench ran at 10 ps steps in that run and runs at 20 ps since, which
moved the start-up figures by at most 1.4 ns in a check at ss_cold.

| Figure | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Divide ratio, codes 0, 7 and 15, vctrl = vdd/2, tt | 7.98 to 8.02 | 8.000 | tt | extracted |
| Divide ratio, code 15, vctrl = vdd | 7.98 to 8.02 | 8.000 | every corner | extracted |
| Start-up to 90% of final swing, code 0, vctrl = 0 | at most 200 ns | 81.3 ns | ss_cold | extracted |
| Start-up to 90% of final swing, code 15, vctrl = vdd | at most 200 ns | 65.0 ns | ss_cold | extracted |
| Start-up with hold tied high, codes 0 and 15, vctrl = 0 (project row) | at most 200 ns | 83.1 ns | ss_cold | extracted |
| Start-up, code 0, 20 samples | at most 200 ns | 93.8 ns | ss_cold | extracted |
| Start-up growth rate, code 0, vctrl = 0 (project row) | at least 1e8 /s | 1.9e8 /s nominal; 6 of 20 samples give no figure, pending | ss_cold | extracted |
| Code 15 at vctrl = vdd | at least 1200 MHz | 1236.2 MHz | ss_hot | extracted |
| Code 0 at vctrl = 0 | at most 600 MHz | 562.7 MHz | ff_cold | extracted |
| Code 15 at vctrl = vdd, 20 samples | at least 1200 MHz | 1210.9 MHz | ss_hot | extracted |
| Code 15 at vctrl = vdd, 20 samples (project row) | at least 1200 MHz | 1210.7 MHz | ss_cold | extracted |
| Code 0 at vctrl = 0, 20 samples | at most 600 MHz | 586.5 MHz | ff_cold | extracted |
| Narrower band span, pairs 0-1 and 7-8 | at least 10% | 23.9% | ss_cold | extracted |
| Overlap, pairs 0-1 and 7-8 | at least 20% | 21.0% | ss_hot, pair 0-1 | extracted |
| Span and overlap, pair 7-8, 20 samples | 10% and 20% | 27.0% and 87.5% | tt | extracted |
| Buffer differential peak, code 15, vctrl = vdd | at least 300 mV | 1341.1 mV | ss_cold | extracted |
| Power, code 15, vctrl = vdd | at most 20 mW | 11.7 mW | tt | extracted |
| Supply current 2 us after en falls (project row) | at most 1 uA | 8.4 nA | tt | extracted |
| Reference start-up from zero current | at most 100 ns | 40.2 ns | ss_hot | schematic |
| Bias filter: hold in after en rises, out after en falls (project rows) | at least 1 us, at most 10 ns | 1.74 us and 0.13 ns | ss_hot, ss_cold | schematic |
| Bias filter: Cf and Rf Cf corner (project rows) | at least 12 pF, at most 50 kHz | 13.55 pF and 39.6 kHz | ss_hot, ff_cold | schematic |
| Buffer loop phase margin | at least 45 deg | 74.0 deg | ss_cold | schematic |
| Divider at 2.5 GHz (project row) | 7.98 to 8.02 | 8.000 | every corner | schematic |
| Tank common mode off the even harmonics, code 15 (project row) | at most -40 dB | -43.4 dB | ss_cold | extracted |
| Phase noise at 1 MHz, code 4, hold high, Leeson estimate from .noise, every part (stretch) | at most -85 dBc/Hz | -90.3 dBc/Hz | tt | extracted |
| The same, project row phase_noise_hold | at most -90 dBc/Hz | -90.3 dBc/Hz | tt | extracted |
| Core area (`signoff/core.toml`) | at most 20000 um2 | 11007 um2 | layout | drawn |
| Model against transistors, 34 held-out points over 1.62 V to 1.98 V | at most 3% | 2.38% | tt | model, fitted to extracted runs |
| Model against transistors at tt (project row, the DAC fault's row) | at most 3% | 2.38% | tt | model, fitted to extracted runs |
| Model band span, all 16 bands | at least 10% | 22.8% | ss_cold | model |
| Model overlap, all 15 pairs | at least 20% | 21.4% | ss_hot | model |
| 900 MHz from the nearer edge of the chosen band | at least 5% | 39.4% | ff_cold | model with the search in Icarus |
| Search targets 600 to 1200 MHz outside or within 5% of their band (project row) | 0 | 0 | every corner | model with the search in Icarus |
| Logic testbench failures | 0 | 0 | Icarus | RTL and model |
| Unknown outputs after reset | 0 | 0 | Icarus | RTL |
| Unknown divided-clock flops after reset (project row) | 0 | 0 | Icarus | RTL |
| Setup slack, 5% derate, counter at 312.5 MHz | at least 0 ns | 0.456 ns | ss_n40C_1v60 | routed layout |
| Hold slack, 5% derate | at least 0 ns | 0.168 ns | ff_n40C_1v95 | routed layout |
| Detailed-route and antenna violations | 0 | 0 and 0 | | routed layout |

The phase-noise estimate with the quiet-bias hold mode is given below with every part (design notes on quiet bias and on the core bias devices). The sign-off table prints "on the schematic" for the macro rows because four of the macro's blocks
are schematics; the run's notes show the core extracted. What is still missed, and why, is in
`signoff/pending`, which `make test` prints. One crossing corner misses the top of the range:
at fast devices, 1.62 V, 85 C and res and cap high, code 15 at vctrl = vdd reaches 1168.3 MHz
(`make crossings`, extracted core). The budgets behind the design are in
`doc/design_plan.rst`, the frequency plan of the first release in `doc/frequency_plan.rst`, the
crossing corners in `doc/crossings.rst`, the ports and operating conditions in
`doc/datasheet.rst`, the design review in `doc/design_review.rst` and the design notes in
`doc/failures/`.

## Tools

The project needs ngspice, xschem with the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog
(`iverilog` and `vvp`), OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD,
Python 3 with NumPy and pytest, GNU make, and the sign-off command `signoff`. `signoff run`
judges the design against the specification's rows at every corner. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed
is listed in `signoff/pending`. Magic draws the core and, through `signoff`, checks and
extracts it; netgen matches it to the schematic. KLayout runs the tap contact check (`layout/tap_licon.drc`) that stands in for Magic's licon.16 on the varactor gates and draws the layout picture, and
matplotlib (installed into the venv by the plot targets) draws the datasheet's curves.

## Use

On a fresh machine, two commands do everything, set-up included:

```
make typical   # whole circuit at tt: frequency, divide ratio and power at codes 0, 7 and 15
make test      # measure tests, the tap contact check, then the sign-off runs of signoff/plavix.toml and signoff/core.toml
```

Python packages go into a virtual environment under `build/venv`, because a fresh Debian
python3 refuses a plain pip install. `bash .ci/run` installs what the project uses (python3-venv
where it is missing), builds from source and runs `make test`.

These targets are not part of CI:

| Target | What it does |
|---|---|
| `make plan` | frequency plan, 60 band runs |
| `make figures` | plan tables and the band-edge plot (matplotlib) |
| `make divider-sweep` | divider over frequency at ss_cold |
| `make inductor` | impedance of one active inductor at codes 0 and 15 |
| `make crossings` | each block's shortest bench at the crossing corners |
| `make layout-plot` | `doc/core_layout.png` from the drawn core (KLayout) |
| `make datasheet-runs` | tuning curves, start-up, phase noise by code, power and the current with en low |
| `make datasheet-plots` | the datasheet's curves from those runs (matplotlib) |
| `make datasheet-tables` | the datasheet's figure and model tables from the last `make test` |
| `make em-currents` | bias and whole benches at ff, 1.98 V, 85 C, res low, for the electromigration table |
| `make tone-check` | a 5 MHz tone on vq with hold high, its FM sidebands against the noise bench's slope |

`benches/mismatch_split.py` reruns one mismatch sample with the mismatch drawn in one block at a
time, which is how the mismatch design note was made.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | core and top, hand-written SPICE; the top carries estimated wire loads |
| layout/ | Magic script that draws the core |
| crossings/ | configuration of the crossing corners |
| benches/ | ngspice decks, their shared drive and the waveform measures |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| rtl/ | band search, synthesisable SystemVerilog |
| model/ | real-number model of the VCO and its fit bench |
| tb/ | logic testbench, reset test and the search sweep that the fit bench runs |
| flow/ | OpenROAD flow script, its configuration and constraints |
| tests/ | tests of the measures and the fit, test cases, and planted faults in tests/faults/ |
| doc/ | datasheet, frequency plan, design review and design notes |
