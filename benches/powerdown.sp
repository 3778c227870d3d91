Plavix supply current after en falls
.include ../spice/plavix.spice
.param vdd=1.8 code=15 vctrl_frac=0.5
.param en_start=0 en_ns=2 en_off_ns=300 hold=0
.include drive.inc

* Seed the tank with 1 mV differential while en is low
.ic v(xdut.tp)={vdd-0.0005}
.ic v(xdut.tn)={vdd-0.0015}

.save v(en) v(outp) v(outn) v(div) i(vsupply)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run the macro from enable, then 2.1 us with en low
* The largest step is 1 ns rather than the 10 ps that tstep alone would set, so the idle part runs in
* seconds. The error control still keeps the running part near 60 ps, and a 10 ps run gives the same
* idle current within 0.1%.
echo "powerdown: en high from 2 ns to 300 ns, then low for 2.1 us"
tran 10p 2.4u 0 1n
wrdata powerdown.txt v(en) v(outp) v(outn) v(div) i(vsupply)
.endc
.end
