Plavix divider testbench
.param fin=1.2e9 amp=0.3
.param tstop={320/fin} tstep={1/(50*fin)}

* Feed the divider alone, enabled through 1 kohm
vsupply vdd 0 {vdd}
venable en_source 0 {vdd}
renable en_source en 1k

* Stand in for the buffers, opposite phases through 200 ohm
vdrivep drivep 0 sin({vdd/2} {amp} {fin})
vdriven driven 0 sin({vdd/2} {-amp} {fin})
rsourcep drivep outp 200
rsourcen driven outn 200
cloadp outp 0 100f
cwirep outp 0 15f
cloadn outn 0 100f
cwiren outn 0 15f

* Load div with the counter input and wire
xdut vdd 0 en outp outn div divider
cdiv div 0 10f

.tran {tstep} {tstop}

.control
set num_threads=1
save v(vdd) v(drivep) v(div) i(vsupply)
run

* Pair each sample with the one before it, over the last 40% of the run
let points = length(time)
let tend = time[points - 1]
let window = 0.6 * tend
let now = time[1, points - 1]
let before = time[0, points - 2]
let inside = now gt window
let supply = v(vdd)[points - 1]
let mid = supply / 2

* Count div crossings on the samples, interpolated at mid-supply.
* A meas that finds no crossing would void the whole run, so meas is not used here.
let present = v(div)[1, points - 1]
let past = v(div)[0, points - 2]
let step = present - past
let step = step + (step eq 0)
let cross = before + (mid - past) * (now - before) / step
let rising = inside * (present ge mid) * (past lt mid)
let div_edges = mean(rising) * length(rising)
let div_first = vecmin(cross * rising + tend * (1 - rising))
let div_last = vecmax(cross * rising)
let low_edges = mean(inside * (present le 0.2 * supply) * (past gt 0.2 * supply)) * length(rising)
let high_edges = mean(inside * (present ge 0.8 * supply) * (past lt 0.8 * supply)) * length(rising)

* Count input edges the same way
let present = v(drivep)[1, points - 1]
let past = v(drivep)[0, points - 2]
let step = present - past
let step = step + (step eq 0)
let cross = before + (mid - past) * (now - before) / step
let rising = inside * (present ge mid) * (past lt mid)
let in_edges = mean(rising) * length(rising)
let in_first = vecmin(cross * rising + tend * (1 - rising))
let in_last = vecmax(cross * rising)

* Print ratio only for a full-swing div with at least 4 periods
if (div_edges ge 5) & (low_edges ge 4) & (high_edges ge 4) & (in_edges ge 2)
  let ratio = ((div_last - div_first) / (div_edges - 1)) / ((in_last - in_first) / (in_edges - 1))
  print ratio
else
  echo "div does not toggle with full swing in the window"
end

* Average the supply power over the same window
meas tran supply_current avg i(vsupply) from=$&window to=$&tend
let power_mw = -supply_current * supply * 1e3
print power_mw
.endc

.end
