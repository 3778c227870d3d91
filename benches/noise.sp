Plavix phase noise, Leeson estimate from .noise
.include ../spice/plavix.spice
.param vdd=1.8 code=4 vctrl_frac=0.5
.param en_start=1 en_ns=0 en_off_ns=1e9 hold=1
.include drive.inc

* Differential test current across the tank, from tp through the source into tn
* It kicks the transient with a 1 ns pulse and is the AC input of the impedance and noise runs.
iprobe xdut.tp xdut.tn dc 0 ac 1 pulse(0 1m 0.2n 0.1n 0.1n 1n 1)

* Add DC steps into vn and vctrl for the frequency slopes
* Both are zero except in their own transient. The bias step is about 1.5% of the DAC output near
* 900 MHz at tt, and the tuning step lifts vctrl by 1% of vdd through the 1 kohm drive. The slopes
* divide by the node shifts that the steps make, so a step need only be small.
.param bias_step=0.6u tune_step={0.01*vdd/1k}
.csparam bias_step={bias_step}
.csparam tune_step={tune_step}
ibias_step 0 xdut.vn dc 0
itune_step 0 vctrl dc 0

* Start Newton near the balanced tank with the reference up
* The reference also has its zero-current state, and these hints keep Newton away from it.
.nodeset v(xdut.tp)={vdd-0.35}
.nodeset v(xdut.tn)={vdd-0.35}
.nodeset v(xdut.xref.pg)={vdd-1.16}
.nodeset v(xdut.xref.ng)=0.72
.nodeset v(xdut.vn)=0.78
.nodeset v(xdut.iref)={vdd-1.41}

* Tie the divider's stage outputs to ground through 1 Gohm
* The divider's input is MIM-coupled, so at DC its clock stands still and the TSPC stage outputs hold only
* leakage, on which Newton creeps for hundreds of iterations. The noiseless ties need microseconds to move a node.
rtie_half xdut.xdiv.half 0 1g noisy=0
rtie_quarter xdut.xdiv.quarter 0 1g noisy=0
rtie_eighth xdut.xdiv.eighth 0 1g noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Never take the operating point from a transient
* ngspice's last resort runs a transient from zero, which on this oscillator ends on a point of the swing
* after many minutes. Without it a failed operating point fails the run.
optran 1 1 1 0 0 0

echo "noise: operating point"
op
wrdata noise_op.txt v(xdut.tp) v(xdut.tn) v(xdut.vn)

* Run the noise analyses first, because a save list leaves a later noise run without its data
echo "noise: tank impedance and noise at the operating point, 300 MHz to 2 GHz"
noise v(xdut.tp,xdut.tn) iprobe lin 171 300meg 2g
setplot noise1
wrdata noise_v.txt onoise_spectrum

echo "noise: bias noise on vn, 10 kHz to 10 MHz"
noise v(xdut.vn) iprobe dec 10 10k 10meg
setplot noise3
wrdata noise_vn.txt onoise_spectrum

echo "noise: source noise on vctrl, 10 kHz to 10 MHz"
noise v(vctrl) iprobe dec 10 10k 10meg
setplot noise5
wrdata noise_vctrl.txt onoise_spectrum

* Measure the tank impedance
save v(xdut.tp) v(xdut.tn) v(xdut.vn) v(vctrl)
ac lin 171 300meg 2g
let zreal = real(v(xdut.tn)-v(xdut.tp))
let zimag = imag(v(xdut.tn)-v(xdut.tp))
wrdata noise_z.txt zreal zimag

* Run the carrier transient, then one with each step
echo "noise: 40 ns transient for the carrier amplitude and frequency"
tran 10p 40n
wrdata noise_tran.txt v(xdut.tp) v(xdut.tn) v(xdut.vn) v(vctrl)

echo "noise: 40 ns transient with $&bias_step A more into vn"
alter ibias_step dc = $&bias_step
tran 10p 40n
wrdata noise_tran_bias.txt v(xdut.tp) v(xdut.tn) v(xdut.vn) v(vctrl)
alter ibias_step dc = 0

echo "noise: 40 ns transient with $&tune_step A more into vctrl"
alter itune_step dc = $&tune_step
tran 10p 40n
wrdata noise_tran_vctrl.txt v(xdut.tp) v(xdut.tn) v(xdut.vn) v(vctrl)
.endc
.end
