Plavix phase noise, Leeson estimate from .noise
.include ../spice/plavix.spice
.param vdd=1.8 code=3 vctrl_frac=0.5
.param en_start=1 en_ns=0
.include drive.inc

* Differential test current across the tank, from tp through the source into tn
* It kicks the transient with a 1 ns pulse and is the AC input of the impedance and noise runs.
iprobe xdut.tp xdut.tn dc 0 ac 1 pulse(0 1m 0.2n 0.1n 0.1n 1n 1)

* Start the operating point near the balanced tank with the reference up
* Without these hints the enabled macro's operating point fails, because the reference also has its zero-current state.
.nodeset v(xdut.tp)={vdd-0.35}
.nodeset v(xdut.tn)={vdd-0.35}
.nodeset v(xdut.xref.pg)={vdd-1.23}
.nodeset v(xdut.xref.ng)=0.76
.nodeset v(xdut.vn)=0.7
.nodeset v(xdut.iref)={vdd-1.1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "noise: tank impedance and noise at the operating point, 300 MHz to 2 GHz, ahead of the transient"
noise v(xdut.tp,xdut.tn) iprobe lin 171 300meg 2g
setplot noise1
wrdata noise_v.txt onoise_spectrum
save v(xdut.tp) v(xdut.tn)
ac lin 171 300meg 2g
let zreal = real(v(xdut.tn)-v(xdut.tp))
let zimag = imag(v(xdut.tn)-v(xdut.tp))
wrdata noise_z.txt zreal zimag
echo "noise: 40 ns transient for the carrier amplitude and frequency"
tran 10p 40n
wrdata noise_tran.txt v(xdut.tp) v(xdut.tn)
.endc
.end
