Plavix tank common-mode spectrum
.include ../spice/plavix.spice
.param vdd=1.8 code=15 vctrl_frac=1
.param en_start=1 en_ns=0 en_off_ns=1e9 hold=0
.include drive.inc

* Kick the tank from a large differential step
.ic v(xdut.tp)={vdd-0.25}
.ic v(xdut.tn)={vdd-0.55}

.save v(xdut.tp) v(xdut.tn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Keep the step fine so that resampling adds no spur of its own
echo "common_mode: 80 ns from the kick, 2 ps steps"
tran 2p 80n 0 2p
wrdata common_mode.txt v(xdut.tp) v(xdut.tn)
.endc
.end
