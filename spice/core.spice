* Plavix core

.subckt core vdd vss tp tn vn vres vctrl en

* Active inductors
xaip vdd vss tp vn vres active_inductor
xain vdd vss tn vn vres active_inductor

* Negative resistance
xcp vss tp tn vn cross_pair

* Fine tuning
xvarp vdd vss tp vctrl en varactor
xvarn vdd vss tn vctrl en varactor
.ends core
