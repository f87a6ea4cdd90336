Modulator wake-up from power-down
.include circuits/integrator_core.spice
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

xdut vdd 0 inp inn vrefp vrefn vcm ibias clk pd rst bit modulator
cbit bit 0 10f

.control
set num_threads=1

* reference: the same corner and sample, never powered down
alterparam pd_on = 0
reset
save v(vcm) v(xdut.x1.x1p) v(xdut.x1.x1n) v(xdut.x1.x2p) v(xdut.x1.x2n) @m.xdut.x1.xint1.xcore.xota.xtop.msky130_fd_pr__pfet_01v8[id]
tran 10n 60u 0 100n
meas tran iota_ref avg @m.xdut.x1.xint1.xcore.xota.xtop.msky130_fd_pr__pfet_01v8[id] from=52u to=60u
let reference = abs(iota_ref)
set reference_current = "$&reference"

* wake-up runs
alterparam pd_on = 1
reset
save v(vcm) v(xdut.x1.x1p) v(xdut.x1.x1n) v(xdut.x1.x2p) v(xdut.x1.x2n) @m.xdut.x1.xint1.xcore.xota.xtop.msky130_fd_pr__pfet_01v8[id]
tran 10n 170u 0 100n

* OTA1 current against the reference, output CM against vcm
let iota = abs(@m.xdut.x1.xint1.xcore.xota.xtop.msky130_fd_pr__pfet_01v8[id])
let reference = 0 * iota + $reference_current
let cm1 = (v(xdut.x1.x1p) + v(xdut.x1.x1n)) / 2 - v(vcm)
let cm2 = (v(xdut.x1.x2p) + v(xdut.x1.x2n)) / 2 - v(vcm)
wrdata wake.txt iota reference cm1 cm2
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
