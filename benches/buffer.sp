Plavix buffer swing at the top of the range
.include ../spice/plavix.spice
.param vdd=1.62 code=15 vctrl_frac=1
.param en_start=1 en_ns=0 en_off_ns=1e9 hold=0
.include drive.inc

* Kick the tank from a large differential step
.ic v(xdut.tp)={vdd-0.25}
.ic v(xdut.tn)={vdd-0.55}

.save v(outp) v(outn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "buffer: 40 ns from the kick, divider on outp, dummy on outn"
tran 10p 40n
wrdata buffer.txt v(outp) v(outn)
.endc
.end
