Plavix phase noise, Leeson estimate from .noise
.include ../spice/plavix.spice
.param vdd=1.8 code=5 vctrl_frac=0.5
.param en_start=1 en_ns=0
.include drive.inc

* Differential test current across the tank
* It kicks the transient with a 1 ns pulse and is the AC input of the impedance and noise runs.
iprobe xdut.tp xdut.tn dc 0 ac 1 pulse(0 1m 0.2n 0.1n 0.1n 1n 1)

.save v(outp) v(outn) v(xdut.tp) v(xdut.tn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "noise: tank impedance and noise at the operating point, 300 MHz to 2 GHz, ahead of the transient"
noise v(xdut.tp,xdut.tn) iprobe lin 171 300meg 2g
setplot noise1
wrdata noise_v.txt onoise_spectrum
ac lin 171 300meg 2g
let zreal = real(v(xdut.tp)-v(xdut.tn))
let zimag = imag(v(xdut.tp)-v(xdut.tn))
wrdata noise_z.txt zreal zimag
echo "noise: 40 ns transient for the carrier amplitude and frequency"
tran 10p 40n
wrdata noise_tran.txt v(xdut.tp) v(xdut.tn)
.endc
.end
