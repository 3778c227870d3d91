Plavix phase noise, Leeson estimate from .noise
.include ../spice/plavix.spice
.param vdd=1.8 code=4 vctrl_frac=0.5
.param en_start=1 en_ns=0 en_off_ns=1e9 hold=1
.include drive.inc

* ngspice 45 runs no .noise with the KLU solver that the sign-off options choose, so this deck
* keeps Sparse 1.3 for all of its runs
.option sparse

* Differential test current across the tank, from tp through the source into tn
* It kicks the transient with a 1 ns pulse and is the AC input of the impedance and noise runs.
iprobe xdut.tp xdut.tn dc 0 ac 1 pulse(0 1m 0.2n 0.1n 0.1n 1n 1)

* Add DC steps into vq and vctrl for the frequency slopes
* Both are zero except in their own transient. With hold high vq sits behind Rf, so the bias step
* is 3 nA (about 1 mV on vq, 0.6 uA with hold low). The tuning step lifts vctrl by 1% of vdd
* through the 1 kohm drive. The slopes divide by the node shifts that the steps make.
.param bias_step={hold > 0.5 ? 3n : 0.6u} tune_step={0.01*vdd/1k}
.csparam bias_step={bias_step}
.csparam tune_step={tune_step}
ibias_step 0 xdut.vq dc 0
itune_step 0 vctrl dc 0

* Add DC steps into the drains of the core's bias devices and into the varactor gates
* A current into a drain node is, in small signal, a drain-current step of the same size, so
* the measure takes df/dI from it and converts to a gate step with the group's gm. Each step is
* about 1% of its group's current at code 4, tt.
.param mx_step=4u mt_step=8u mb_step=1u gate_step=5u
.csparam mx_step={mx_step}
.csparam mt_step={mt_step}
.csparam mb_step={mb_step}
.csparam gate_step={gate_step}
imx_p_step 0 xdut.xcore.xaip_x dc 0
imx_n_step 0 xdut.xcore.xain_x dc 0
imt_step 0 xdut.xcore.xcp_tail dc 0
imb_p_step 0 xdut.xcore.xaip_vb dc 0
imb_n_step 0 xdut.xcore.xain_vb dc 0
igate_p_step 0 xdut.xcore.xvarp_g dc 0
igate_n_step 0 xdut.xcore.xvarn_g dc 0

* One unit of each core bias group, at its group's operating point
* ngspice can list each device's noise generators (pts_per_summary), but the extraction renumbers the
* devices, so the bench holds a copy of one unit with its gate and drain on ideal DC sources set from the
* operating point. A noiseless CCVS turns the copy's drain current into a voltage, so its .noise holds
* that unit's noise alone, and a group of N alike, uncorrelated units has sqrt(N) times it.
.param unit_w=4 unit_l=0.5 unit_ad=0.58 unit_pd=4.29
.param mx_units=12 mt_units=24 mb_units=3
.csparam mx_units={mx_units}
.csparam mt_units={mt_units}
.csparam mb_units={mb_units}
vunit_gate unit_gate 0 dc 0
vunit_mx_p unit_mx_p 0 dc 0
vunit_mx_n unit_mx_n 0 dc 0
vunit_mt unit_mt 0 dc 0
vunit_mb_p unit_mb_p 0 dc 0
vunit_mb_n unit_mb_n 0 dc 0
xunit_mx_p unit_mx_p unit_gate 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} ad={unit_ad} as={unit_ad} pd={unit_pd} ps={unit_pd}
xunit_mx_n unit_mx_n unit_gate 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} ad={unit_ad} as={unit_ad} pd={unit_pd} ps={unit_pd}
xunit_mt unit_mt unit_gate 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} ad={unit_ad} as={unit_ad} pd={unit_pd} ps={unit_pd}
xunit_mb_p unit_mb_p unit_gate 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} ad={unit_ad} as={unit_ad} pd={unit_pd} ps={unit_pd}
xunit_mb_n unit_mb_n unit_gate 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} ad={unit_ad} as={unit_ad} pd={unit_pd} ps={unit_pd}
hunit_mx_p unit_mx_p_noise 0 vunit_mx_p 1
hunit_mx_n unit_mx_n_noise 0 vunit_mx_n 1
hunit_mt unit_mt_noise 0 vunit_mt 1
hunit_mb_p unit_mb_p_noise 0 vunit_mb_p 1
hunit_mb_n unit_mb_n_noise 0 vunit_mb_n 1

* Estimate of the filtered upstream term from a run with hold low
* filter_estimate = 1 adds the term that Rf and Cf would leave of the vq density, for a run with
* hold=0. With hold high (the default) the vq density already holds the filter itself.
.param filter_estimate=0 filter_r=330k filter_c=13.8p
.csparam filter_estimate={filter_estimate}
.csparam filter_r={filter_r}
.csparam filter_c={filter_c}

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

* Set the unit copies to their groups' terminal voltages
let unit_gate_v = v(xdut.vq)
let unit_mx_p_v = v(xdut.xcore.xaip_x)
let unit_mx_n_v = v(xdut.xcore.xain_x)
let unit_mt_v = v(xdut.xcore.xcp_tail)
let unit_mb_p_v = v(xdut.xcore.xaip_vb)
let unit_mb_n_v = v(xdut.xcore.xain_vb)
alter vunit_gate dc = $&unit_gate_v
alter vunit_mx_p dc = $&unit_mx_p_v
alter vunit_mx_n dc = $&unit_mx_n_v
alter vunit_mt dc = $&unit_mt_v
alter vunit_mb_p dc = $&unit_mb_p_v
alter vunit_mb_n dc = $&unit_mb_n_v

echo "noise: operating point with the unit copies set"
op
let mx_units = $&mx_units
let mt_units = $&mt_units
let mb_units = $&mb_units
let filter_estimate = $&filter_estimate
let filter_r = $&filter_r
let filter_c = $&filter_c
let mx_step = $&mx_step
let mt_step = $&mt_step
let mb_step = $&mb_step
let gate_step = $&gate_step
let gm_mx_p = @m.xunit_mx_p.msky130_fd_pr__nfet_01v8[gm]
let gm_mx_n = @m.xunit_mx_n.msky130_fd_pr__nfet_01v8[gm]
let gm_mt = @m.xunit_mt.msky130_fd_pr__nfet_01v8[gm]
let gm_mb_p = @m.xunit_mb_p.msky130_fd_pr__nfet_01v8[gm]
let gm_mb_n = @m.xunit_mb_n.msky130_fd_pr__nfet_01v8[gm]
let id_mx_p = -i(vunit_mx_p)
let id_mx_n = -i(vunit_mx_n)
let id_mt = -i(vunit_mt)
let id_mb_p = -i(vunit_mb_p)
let id_mb_n = -i(vunit_mb_n)
let vdsat_mx_p = @m.xunit_mx_p.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_mt = @m.xunit_mt.msky130_fd_pr__nfet_01v8[vdsat]
wrdata noise_op.txt v(vdd) v(xdut.tp) v(xdut.tn) v(xdut.vn) v(xdut.vq) v(xdut.xcore.xaip_x) v(xdut.xcore.xain_x)
+ v(xdut.xcore.xcp_tail) v(xdut.xcore.xaip_vb) v(xdut.xcore.xain_vb) v(unit_mx_p) v(unit_mt)
+ mx_units mt_units mb_units gm_mx_p gm_mx_n gm_mt gm_mb_p gm_mb_n
+ id_mx_p id_mx_n id_mt id_mb_p id_mb_n vdsat_mx_p vdsat_mt
+ filter_estimate filter_r filter_c mx_step mt_step mb_step gate_step

* Run the noise analyses first, because a save list leaves a later noise run without its data
* Each noise run ends in its integrated plot, and setplot previous steps back to its spectrum. Plot
* numbers are not used, because ngspice counts them across the op and noise plots.
echo "noise: tank impedance and noise at the operating point, 300 MHz to 2 GHz"
noise v(xdut.tp,xdut.tn) iprobe lin 171 300meg 2g
setplot previous
wrdata noise_v.txt onoise_spectrum

echo "noise: upstream bias noise on vq, 10 kHz to 10 MHz"
noise v(xdut.vq) iprobe dec 10 10k 10meg
setplot previous
wrdata noise_vq.txt onoise_spectrum

echo "noise: source noise on vctrl, 10 kHz to 10 MHz"
noise v(vctrl) iprobe dec 10 10k 10meg
setplot previous
wrdata noise_vctrl.txt onoise_spectrum

echo "noise: drain-current noise of one unit of each core bias group, 10 kHz to 10 MHz"
noise v(unit_mx_p_noise) iprobe dec 10 10k 10meg
setplot previous
wrdata noise_mx_p.txt onoise_spectrum
noise v(unit_mx_n_noise) iprobe dec 10 10k 10meg
setplot previous
wrdata noise_mx_n.txt onoise_spectrum
noise v(unit_mt_noise) iprobe dec 10 10k 10meg
setplot previous
wrdata noise_mt.txt onoise_spectrum
noise v(unit_mb_p_noise) iprobe dec 10 10k 10meg
setplot previous
wrdata noise_mb_p.txt onoise_spectrum
noise v(unit_mb_n_noise) iprobe dec 10 10k 10meg
setplot previous
wrdata noise_mb_n.txt onoise_spectrum

echo "noise: noise on the varactor gates, 10 kHz to 10 MHz"
noise v(xdut.xcore.xvarp_g) iprobe dec 10 10k 10meg
setplot previous
wrdata noise_gate_p.txt onoise_spectrum
noise v(xdut.xcore.xvarn_g) iprobe dec 10 10k 10meg
setplot previous
wrdata noise_gate_n.txt onoise_spectrum

* Measure the tank impedance
save v(xdut.tp) v(xdut.tn) v(xdut.vq) v(vctrl) v(xdut.xcore.xvarp_g) v(xdut.xcore.xvarn_g)
+ v(xdut.xcore.xaip_x) v(xdut.xcore.xain_x) v(xdut.xcore.xcp_tail) v(xdut.xcore.xaip_vb) v(xdut.xcore.xain_vb)
+ i(vsupply)
ac lin 171 300meg 2g
let zreal = real(v(xdut.tn)-v(xdut.tp))
let zimag = imag(v(xdut.tn)-v(xdut.tp))
wrdata noise_z.txt zreal zimag

* Run the carrier transient, then one with each step
echo "noise: 40 ns transient for the carrier amplitude, frequency and supply power"
tran 10p 40n
wrdata noise_tran.txt v(xdut.tp) v(xdut.tn) v(xdut.vq) v(vctrl) v(xdut.xcore.xvarp_g) v(xdut.xcore.xvarn_g)
+ v(xdut.xcore.xaip_x) v(xdut.xcore.xain_x) v(xdut.xcore.xcp_tail) i(vsupply)

echo "noise: 40 ns transient with $&bias_step A more into vq"
alter ibias_step dc = $&bias_step
tran 10p 40n
wrdata noise_tran_bias.txt v(xdut.tp) v(xdut.tn) v(xdut.vq) v(vctrl)
alter ibias_step dc = 0

echo "noise: 40 ns transient with $&tune_step A more into vctrl"
alter itune_step dc = $&tune_step
tran 10p 40n
wrdata noise_tran_vctrl.txt v(xdut.tp) v(xdut.tn) v(xdut.vq) v(vctrl)
alter itune_step dc = 0

echo "noise: 40 ns transients with $&mx_step A more into each x node"
alter imx_p_step dc = $&mx_step
tran 10p 40n
wrdata noise_tran_mx_p.txt v(xdut.tp) v(xdut.tn) v(xdut.xcore.xaip_x)
alter imx_p_step dc = 0
alter imx_n_step dc = $&mx_step
tran 10p 40n
wrdata noise_tran_mx_n.txt v(xdut.tp) v(xdut.tn) v(xdut.xcore.xain_x)
alter imx_n_step dc = 0

echo "noise: 40 ns transient with $&mt_step A more into the tail"
alter imt_step dc = $&mt_step
tran 10p 40n
wrdata noise_tran_mt.txt v(xdut.tp) v(xdut.tn) v(xdut.xcore.xcp_tail)
alter imt_step dc = 0

echo "noise: 40 ns transients with $&mb_step A more into each replica node"
alter imb_p_step dc = $&mb_step
tran 10p 40n
wrdata noise_tran_mb_p.txt v(xdut.tp) v(xdut.tn) v(xdut.xcore.xaip_vb)
alter imb_p_step dc = 0
alter imb_n_step dc = $&mb_step
tran 10p 40n
wrdata noise_tran_mb_n.txt v(xdut.tp) v(xdut.tn) v(xdut.xcore.xain_vb)
alter imb_n_step dc = 0

echo "noise: 40 ns transients with $&gate_step A more into each varactor gate"
alter igate_p_step dc = $&gate_step
tran 10p 40n
wrdata noise_tran_gate_p.txt v(xdut.tp) v(xdut.tn) v(xdut.xcore.xvarp_g)
alter igate_p_step dc = 0
alter igate_n_step dc = $&gate_step
tran 10p 40n
wrdata noise_tran_gate_n.txt v(xdut.tp) v(xdut.tn) v(xdut.xcore.xvarn_g)
.endc
.end
