Buffer feedback loop gain

* Feed supplies and enable
vsup vdd 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source en 1k

* Drive in from a tank stand-in of 500 ohm and 1 pF at 1.25 V
vtank tank 0 dc 1.25 ac 1
rtank tank in 500
ctank in 0 1p

xbuffer vdd 0 en in out buffer

* Load out with the rated load, wire and divider input driver
cload out 0 100f
cwire out 0 15f
xdriver_n driver out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xdriver_p driver out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
cdriver driver 0 10f

* Inject current at out in the second run only
iinject 0 out dc 0 ac 0

.control
set num_threads=1
save out xbuffer.gate

* The loop is broken for AC only. A voltage at in reaches the gate through the
* coupling capacitor and gives out/gate, and a current into out gives gate/out.
* For the two nodes that close the loop, T = -(out/gate)(gate/out) carries the
* closed-loop poles in 1 + T, and the operating point stays untouched.
echo "loop: forward run"
ac dec 50 10k 10g
let forward = v(out)/v(xbuffer.gate)

echo "loop: return run"
alter @vtank[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 10k 10g
let loop_gain = -ac1.forward*v(xbuffer.gate)/v(out)
let frequency_hz = real(frequency)
let magnitude = abs(loop_gain)
let phase = cph(loop_gain)*180/pi
let dc_loop_gain = magnitude[0]
print dc_loop_gain

* Find the first downward unity crossing
let points = length(magnitude)
let index = 0
let found = 0
while index < points - 1
  if found = 0
    if magnitude[index] >= 1
      if magnitude[index+1] < 1
        let found = 1
        let below = index
      end
    end
  end
  let index = index + 1
end

* Interpolate on log magnitude and log frequency
if found = 1
  let above = below + 1
  let fraction = log(magnitude[below])/(log(magnitude[below]) - log(magnitude[above]))
  let ugf = exp(log(frequency_hz[below]) + fraction*(log(frequency_hz[above]) - log(frequency_hz[below])))
  let ugf_mhz = ugf/1e6
  let crossing_phase = phase[below] + fraction*(phase[above] - phase[below])
  let pm_deg = 180 + crossing_phase
  print ugf_mhz
  print pm_deg
else
  echo "loop: gain never crosses unity"
end
.endc
.end
