Plavix whole circuit from enable
.include ../spice/plavix.spice
.param vdd=1.8 code=7 vctrl_frac=0.5
.param en_start=0 en_ns=2 en_off_ns=1e9 hold=0
.include drive.inc

* Seed the tank with 1 mV differential while en is low
.ic v(xdut.tp)={vdd-0.0005}
.ic v(xdut.tn)={vdd-0.0015}

.save v(outp) v(outn) v(div) i(vsupply) v(xdut.tp) v(xdut.tn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "whole: 250 ns from enable at 2 ns"
tran 10p 250n
wrdata whole.txt v(outp) v(outn) v(div) i(vsupply) v(xdut.tp) v(xdut.tn)
.endc
.end
