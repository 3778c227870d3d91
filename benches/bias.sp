Plavix reference and band DAC start-up

.param code=15 hold=0
.param bit0={floor(code)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

* supply and controls
Vsupply vdd 0 {vdd}
Venable en_drive 0 PULSE(0 {vdd} 20n 100p 100p 1 2)
Renable en_drive en 1k
Vcode0 code0_drive 0 {vdd*bit0}
Rcode0 code0_drive code0 1k
Vcode1 code1_drive 0 {vdd*bit1}
Rcode1 code1_drive code1 1k
Vcode2 code2_drive 0 {vdd*bit2}
Rcode2 code2_drive code2 1k
Vcode3 code3_drive 0 {vdd*bit3}
Rcode3 code3_drive code3 1k
Vhold hold_drive 0 {vdd*hold}
Rhold hold_drive hold 1k

* reference into the DAC input
Xreference vdd 0 en iref reference
Viref iref_dac iref 0
Xdac vdd 0 en code0 code1 code2 code3 iref_dac vn band_dac

* bias filter between vn and the consumers
Xfilter vdd 0 en hold iref_dac vn vq bias_filter

* gate load of 200 consumer units on vq
Vload load_drain 0 0.6
Xload1 load_drain vq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload2 load_drain vq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload3 load_drain vq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload4 load_drain vq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload5 load_drain vq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload6 load_drain vq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload7 load_drain vq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
Xload8 load_drain vq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54

* consumer units at the ends and middle of their drain range
Vunit_low unit_low 0 0.25
Xunit_low unit_low vq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vunit_mid unit_mid 0 0.6
Xunit_mid unit_mid vq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vunit_high unit_high 0 1.2
Xunit_high unit_high vq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(en) v(vdd) i(viref) i(vsupply) i(vunit_low) i(vunit_mid) i(vunit_high)

* start from the disabled state, which the operating point holds
echo "bias: transient, enable at 20 ns, 600 ns"
tran 20p 620n 0 50p

let last = length(time) - 1
let supply = v(vdd)[last]
let half = supply / 2
let reference = i(viref)
let unit = -i(vunit_mid)
let reference_final = reference[last]
let unit_final = unit[last]
let unit_low_final = -i(vunit_low)[last]
let unit_high_final = -i(vunit_high)[last]

* find the enable edge
let enable_time = -1
meas tran enable_time when v(en)=$&half rise=1

* last sample outside the 10% band of the final value
let reference_out = abs(reference - reference_final) gt 0.1 * abs(reference_final)
let reference_last = vecmax(reference_out * time)
let unit_out = abs(unit - unit_final) gt 0.1 * abs(unit_final)
let unit_last = vecmax(unit_out * time)

* check the run started from zero current, before the 100 ps enable edge begins
let reference_start = vecmax(abs(reference) * (time lt enable_time - 100p))
let unit_start = vecmax(abs(unit) * (time lt enable_time - 100p))

meas tran supply_current avg i(vsupply) from=600n to=620n
let power = -supply_current * supply

echo "bias: final reference $&reference_final A, unit $&unit_final A"
if enable_time > 0
  if reference_final > 1e-6
    if reference_start < 0.01 * reference_final
      let settle_ns = (reference_last - enable_time) * 1e9
      echo "settle_ns = $&settle_ns"
    else
      echo "bias: reference current before enable, no settle time"
    end
  else
    echo "bias: reference current too small, no settle time"
  end
  if unit_final > 1e-6
    if unit_start < 0.01 * unit_final
      let dac_settle_ns = (unit_last - enable_time) * 1e9
      echo "dac_settle_ns = $&dac_settle_ns"
    end
  end
else
  echo "bias: enable edge not found"
end

let iref_ua = reference_final * 1e6
let unit_ua = unit_final * 1e6
let unit_low_ua = unit_low_final * 1e6
let unit_high_ua = unit_high_final * 1e6
let power_uw = power * 1e6
echo "iref_ua = $&iref_ua"
echo "unit_ua = $&unit_ua"
echo "unit_low_ua = $&unit_low_ua"
echo "unit_high_ua = $&unit_high_ua"
if unit_final > 1e-6
  let compliance_pct = 100 * (unit_final - unit_low_final) / unit_final
  echo "compliance_pct = $&compliance_pct"
end
echo "power_uw = $&power_uw"
.endc

.end
