* Plavix core

.subckt core vdd vss tp tn vn vres vctrl

* Active inductors
xaip vdd vss tp vn vres active_inductor
xain vdd vss tn vn vres active_inductor

* Negative resistance
xcp vss tp tn vn cross_pair

* Fine tuning
xvarp vdd vss tp vctrl varactor
xvarn vdd vss tn vctrl varactor

* Estimated wire loads
* The tank wires run from the inductors past the pair to the coupling caps, about 60 um each.
cwire_tp tp vss 8f
cwire_tn tn vss 8f
cwire_vn vn vss 10f
cwire_vctrl vctrl vss 5f
.ends core
