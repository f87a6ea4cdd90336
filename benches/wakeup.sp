Modulator wake-up from power-down
.include circuits/integrator_core.spice
.include circuits/integrator2_core.spice
.include circuits/integrator1_rc.spice
.include circuits/integrator2_rc.spice
.include circuits/integrator.spice
.include circuits/comparator.spice
.include circuits/retimer.spice
.include circuits/modulator.spice
.param clock_delay = 12u
.include benches/fixture.spice

* supply ramp over 10 us
vvdd vdd 0 pwl(0 0 10u {vdd})

* inputs at common mode, 1 kohm source per side
rinp vcm inp 1k
rinn vcm inn 1k

* pd high through the ramp, low at 30 us, high again at 110 us, low at 130 us
* (pd_on = 0 gives the run that is never powered down)
.param pd_on = 1
vpd pd_s 0 pwl(0 0 10u {pd_on*vdd} 30u {pd_on*vdd} 30.005u 0 110u 0 110.005u {pd_on*vdd} 130u {pd_on*vdd} 130.005u 0)
rpd pd_s pd 100

* rst high through the first wake-up, low from 82 us so the modulator runs free
vrst rst_s 0 pwl(0 0 10u {vdd} 82u {vdd} 82.005u 0)
rrst rst_s rst 100

* analog supply through its own branch, for its current
vanalog vdd vdda 0

* filter the analog current over 50 ns
* The current of a supply branch loaded by large gates rings from step to step under the
* trapezoidal rule; the filter only delays the settling it reports.
hanalog ianalog_raw 0 vanalog 1
ranalog ianalog_raw ianalog_f 1k
canalog ianalog_f 0 50p
xdut vdda vdd 0 inp inn vrefp vrefn vcm ibias clk pd rst bit modulator
cbit bit 0 10f

.control
set num_threads=1

* reference: the same corner and sample, never powered down
alterparam pd_on = 0
reset
save v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(ianalog_f)
tran 10n 60u 0 100n
* average whole clock periods, since the comparator draws its current at the edges
meas tran ianalog_ref avg v(ianalog_f) from=52.1875u to=60u
let reference = ianalog_ref
set reference_current = "$&reference"

* wake-up runs
alterparam pd_on = 1
reset
save v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(ianalog_f)
tran 10n 170u 0 100n

* analog current against the reference, output CM against vcm
let ianalog = v(ianalog_f)
let reference = 0 * ianalog + $reference_current
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2 - v(vcm)
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2 - v(vcm)
wrdata wake.txt ianalog reference cm1 cm2
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
