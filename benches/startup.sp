Plavix start-up from enable
.include ../spice/plavix.spice
.param vdd=1.8 code=0 vctrl_frac=0
.param en_start=0 en_ns=2 en_off_ns=1e9 hold=0
.include drive.inc

* Seed the tank with 1 mV differential while en is low
.ic v(xdut.tp)={vdd-0.0005}
.ic v(xdut.tn)={vdd-0.0015}

.save v(outp) v(outn) v(xdut.tp) v(xdut.tn) v(xdut.vn) v(xdut.vq) v(xdut.iref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "startup: 300 ns from enable at 2 ns"
tran 20p 300n
wrdata startup.txt v(outp) v(outn) v(xdut.tp) v(xdut.tn) v(xdut.vn) v(xdut.vq) v(xdut.iref)
.endc
.end
