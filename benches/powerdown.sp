Plavix supply current with en held low
.include ../spice/plavix.spice
.param vdd=1.8 code=15 vctrl_frac=0.5
.param en_start=0 en_ns=1e6
.include drive.inc

.save i(vsupply)
.control
set num_threads=1

* Power up from zero with en low
* uic skips the operating point, so the divider's latches settle as they would at power-up instead of
* resting on a metastable point that Newton found.
echo "powerdown: 40 us from power-up, en held low"
tran 1n 40u uic

* Average the supply current over the last two 5 us windows
* The divider's TSPC nodes hold only leakage while its clock stands still, so the current still creeps by a
* few percent at 40 us. idle_drift_pct gives the change from the earlier window.
meas tran supply_early avg i(vsupply) from=30u to=35u
meas tran supply_late avg i(vsupply) from=35u to=40u
let idle_ua = -supply_late * 1e6
let idle_early_ua = -supply_early * 1e6
let idle_drift_pct = 100 * (supply_late - supply_early) / supply_late
echo "idle_early_ua = $&idle_early_ua"
echo "idle_drift_pct = $&idle_drift_pct"
echo "idle_ua = $&idle_ua"
.endc
.end
