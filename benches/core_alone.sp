Plavix core alone, biased through an nfet diode
.param vdd=1.8 code=15 vctrl_frac=1

* Supply
vsupply vdd 0 {vdd}

* Bias diode sized as the band DAC's, fed 50 uA at code 0 to 300 uA at code 15
ibias vdd vn {50u + code * 250u / 15}
xdiode0 vn vn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode1 vn vn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tuning, active-resistor bias and enable
vtune vctrl_source 0 {vctrl_frac*vdd}
rtune vctrl_source vctrl 1k
vbias vres_source 0 {vdd}
rbias vres_source vres 10k
ren vdd en 1k

* Core; the tank nodes carry the names that the band measure reads
xdut vdd 0 outp outn vn vres vctrl en core

* Kick the tank from a large differential step
.ic v(outp)={vdd-0.25}
.ic v(outn)={vdd-0.55}

.save v(outp) v(outn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "core_alone: 40 ns from the kick"
tran 10p 40n
wrdata band.txt v(outp) v(outn)
.endc
.end
