Modulator wake-up from power-down
.include circuits/integrator_core.spice
.include circuits/integrator.spice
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
save v(vcm) v(xdut.x1.x1p) v(xdut.x1.x1n) v(xdut.x1.x2p) v(xdut.x1.x2n) @m.xdut.x1.xint1.xcore.xota.xtop.msky130_fd_pr__pfet_01v8[id]

* reference: the same corner and sample, never powered down
alterparam pd_on = 0
reset
tran 10n 60u
meas tran iota_ref avg @m.xdut.x1.xint1.xcore.xota.xtop.msky130_fd_pr__pfet_01v8[id] from=52u to=60u
let reference = abs(iota_ref)

* wake-up runs
alterparam pd_on = 1
reset
tran 10n 170u
let iota = abs(@m.xdut.x1.xint1.xcore.xota.xtop.msky130_fd_pr__pfet_01v8[id])
let ierr = abs(iota / reference - 1)
let cm1 = (v(xdut.x1.x1p) + v(xdut.x1.x1n)) / 2 - v(vcm)
let cm2 = (v(xdut.x1.x2p) + v(xdut.x1.x2n)) / 2 - v(vcm)
* larger of the two, element by element
let cmerr = (abs(cm1) + abs(cm2) + abs(abs(cm1) - abs(cm2))) / 2

* from a supply ramp with pd high
meas tran ierr1_end max ierr from=75u to=80u
meas tran cmerr1_end max cmerr from=75u to=80u
meas tran tbias1 when ierr=0.02 cross=last from=30u to=80u
meas tran tcm1 when cmerr=0.01 cross=last from=30u to=80u
let bias1_us = (tbias1 - 30u) * 1e6
let cm1_us = (tcm1 - 30u) * 1e6
echo "ramp_bias_us = $&bias1_us"
echo "ramp_cm_us = $&cm1_us"
let ierr1_pct = 100 * ierr1_end
echo "ramp_bias_error_end_pct = $&ierr1_pct"
let cmerr1_mv = 1000 * cmerr1_end
echo "ramp_cm_error_end_mv = $&cmerr1_mv"
if ierr1_end < 0.02 and cmerr1_end < 0.01
  let wake1 = (bias1_us + cm1_us + abs(bias1_us - cm1_us)) / 2
  echo "wake_us = $&wake1"
else
  echo "ramp case outside its band at the end"
end

* pd asserted while running free with rst low
meas tran ierr2_end max ierr from=165u to=170u
meas tran cmerr2_end max cmerr from=165u to=170u
meas tran tbias2 when ierr=0.02 cross=last from=130u to=170u
meas tran tcm2 when cmerr=0.01 cross=last from=130u to=170u
let bias2_us = (tbias2 - 130u) * 1e6
let cm2_us = (tcm2 - 130u) * 1e6
echo "running_bias_us = $&bias2_us"
echo "running_cm_us = $&cm2_us"
let ierr2_pct = 100 * ierr2_end
let cmerr2_mv = 1000 * cmerr2_end
echo "running_bias_error_end_pct = $&ierr2_pct"
echo "running_cm_error_end_mv = $&cmerr2_mv"
if ierr2_end < 0.02 and cmerr2_end < 0.01
  let wake2 = (bias2_us + cm2_us + abs(bias2_us - cm2_us)) / 2
  echo "wake_us = $&wake2"
else
  echo "running case outside its band at the end"
end
.endc
.end
