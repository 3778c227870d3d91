Plavix adjacent band span and overlap
.include ../spice/plavix.spice
.param vdd=1.8 band=0
.param pair_step=0 pair_end=0
.param code={band+pair_step} vctrl_frac={pair_end}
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
echo "pair: band at vctrl 0"
tran 10p 40n
wrdata pair_low_lo.txt v(outp) v(outn)
echo "pair: band at vctrl vdd"
alterparam pair_end=1
reset
tran 10p 40n
wrdata pair_low_hi.txt v(outp) v(outn)
echo "pair: band + 1 at vctrl 0"
alterparam pair_step=1
alterparam pair_end=0
reset
tran 10p 40n
wrdata pair_high_lo.txt v(outp) v(outn)
echo "pair: band + 1 at vctrl vdd"
alterparam pair_end=1
reset
tran 10p 40n
wrdata pair_high_hi.txt v(outp) v(outn)
.endc
.end
