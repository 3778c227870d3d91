Plavix tone check, FM sidebands from a sine on vq
.include ../spice/plavix.spice
.param vdd=1.8 code=4 vctrl_frac=0.5 hold=1
.param en_start=1 en_ns=0 en_off_ns=1e9
.param tone_hz=5meg tone_amps=50n
.include drive.inc

* Kick the tank out of its balanced operating point
iprobe xdut.tp xdut.tn dc 0 pulse(0 1m 0.2n 0.1n 0.1n 1n 1)

* Drive a sine current into vq
* With hold high, vq sees Cf at the tone, so 50 nA at 5 MHz gives about 130 uV there. The bench
* measures the amplitude that it made rather than trusting the estimate.
itone 0 xdut.vq dc 0 sin(0 {tone_amps} {tone_hz} 200n)

.nodeset v(xdut.tp)={vdd-0.35}
.nodeset v(xdut.tn)={vdd-0.35}

.save v(outp) v(outn) v(xdut.vq)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 0 0
echo "tone: 2.2 us with the tone on vq from 200 ns"
tran 10p 2.2u 0 10p
wrdata tone.txt v(outp) v(outn) v(xdut.vq)
.endc
.end
