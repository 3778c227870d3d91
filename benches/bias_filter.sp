Plavix bias filter on the reference and band DAC

.param code=0
.param bit0={floor(code)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

* Event times: en rises, the test currents, en falls
.param en_rise=20n en_fall=12u
.param ron_start=300n ron_stop=500n ron_current=2u
.param cf_start=8u cf_width=20n cf_current=2u
.param decay_first=8.1u decay_second=11u
.csparam en_rise={en_rise}
.csparam ron_start={ron_start}
.csparam ron_stop={ron_stop}
.csparam ron_current={ron_current}
.csparam cf_start={cf_start}
.csparam cf_width={cf_width}
.csparam cf_current={cf_current}
.csparam decay_first={decay_first}
.csparam decay_second={decay_second}

* Supply and controls, hold high from the start
Vsupply vdd 0 {vdd}
Venable en_drive 0 PULSE(0 {vdd} {en_rise} 100p 100p {en_fall-en_rise} 1)
Renable en_drive en 1k
Vhold hold_drive 0 {vdd}
Rhold hold_drive hold 1k
Vcode0 code0_drive 0 {vdd*bit0}
Rcode0 code0_drive code0 1k
Vcode1 code1_drive 0 {vdd*bit1}
Rcode1 code1_drive code1 1k
Vcode2 code2_drive 0 {vdd*bit2}
Rcode2 code2_drive code2 1k
Vcode3 code3_drive 0 {vdd*bit3}
Rcode3 code3_drive code3 1k

* Reference, DAC and filter as in the macro
Xreference vdd 0 en iref reference
Xdac vdd 0 en code0 code1 code2 code3 iref vn band_dac
Xfilter vdd 0 en hold iref vn vq bias_filter

* Test currents out of vq through the bypass, then into Cf with the bypass open
Iron vq 0 PULSE(0 {ron_current} {ron_start} 1n 1n {ron_stop-ron_start} 1)
Icf 0 vq PULSE(0 {cf_current} {cf_start} 100p 100p {cf_width} 1)

* Gate load of 200 consumer units on vq, metered to split it from Cf
Vmeter vq vq_load 0
Vload load_drain 0 0.6
Xload1 load_drain vq_load 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload2 load_drain vq_load 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload3 load_drain vq_load 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload4 load_drain vq_load 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload5 load_drain vq_load 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload6 load_drain vq_load 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload7 load_drain vq_load 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload8 load_drain vq_load 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54

.control
set num_threads=1
save v(en) v(vdd) v(vn) v(vq) v(xfilter.bypass) i(vmeter)

echo "bias_filter: en rises at 20 ns with hold high, falls at 12 us"
tran 1n 12.2u 0 5n

let supply = v(vdd)[length(time) - 1]
let half = supply / 2
let across = v(vn) - v(vq)

* Find the edges of en and of the bypass gate
let en_up = -1
let en_down = -1
let opened = -1
let closed = -1
meas tran en_up when v(en)=$&half rise=1
meas tran en_down when v(en)=$&half fall=1
meas tran opened when v(xfilter.bypass)=$&half fall=1
meas tran closed when v(xfilter.bypass)=$&half rise=1

if en_up < 0 | en_down < 0 | opened < 0 | closed < 0
  echo "bias_filter: an edge of en or of the bypass is missing, no figures"
else
  let qualify_us = (opened - en_up) * 1e6
  let release_ns = (closed - en_down) * 1e9
  echo "qualify_us = $&qualify_us"
  echo "release_ns = $&release_ns"

  * Bypass resistance from the test current, Rf in parallel taken out
  let before_ron = ron_start - 10n
  let end_ron = ron_stop - 10n
  meas tran drop_before find across at=$&before_ron
  meas tran drop_after find across at=$&end_ron
  meas tran gate_low min v(xfilter.bypass) from=$&before_ron to=$&end_ron
  if opened < ron_stop | gate_low < 0.9 * supply
    echo "bias_filter: the bypass is not fully on during the test current, no ron_ohm"
  else
    let drop = drop_after - drop_before
    let parallel = drop / ron_current
    let ron_ohm = 1 / (1 / parallel - 1 / 320k)
    echo "ron_ohm = $&ron_ohm"
  end

  * vq step when the bypass opens, before Rf pulls it back
  let step_before = opened - 20n
  let step_after = opened + 50n
  meas tran vq_before find v(vq) at=$&step_before
  meas tran vq_after find v(vq) at=$&step_after
  let hold_step_uv = (vq_after - vq_before) * 1e6
  echo "hold_step_uv = $&hold_step_uv"
  echo "vq_v = $&vq_before"

  * Cf from the charge that stays in the filter over the current pulse
  if opened > cf_start - 1u
    echo "bias_filter: the bypass opens too late for the Cf pulse, no cf_pf"
  else
    let pulse_before = cf_start - 1n
    let pulse_after = cf_start + cf_width + 1n
    meas tran cf_v0 find v(vq) at=$&pulse_before
    meas tran cf_v1 find v(vq) at=$&pulse_after
    meas tran load_charge integ i(vmeter) from=$&pulse_before to=$&pulse_after
    let rise = cf_v1 - cf_v0
    let cf_pf = (cf_current * cf_width - load_charge) / rise * 1e12
    let load_pf = load_charge / rise * 1e12
    echo "cf_pf = $&cf_pf"
    echo "load_pf = $&load_pf"

    * Rf from the decay of vq towards vn on Cf and the load
    meas tran offset_first find across at=$&decay_first
    meas tran offset_second find across at=$&decay_second
    let tau = (decay_second - decay_first) / ln(offset_first / offset_second)
    let rf_kohm = tau / (cf_pf + load_pf) * 1e9
    let corner_khz = 1 / (2 * pi * rf_kohm * cf_pf) * 1e6
    echo "rf_kohm = $&rf_kohm"
    echo "corner_khz = $&corner_khz"
  end
end
.endc

.end
