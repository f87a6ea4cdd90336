* Integrator core wake-up from power-down

* power-up: every source starts at zero and reaches its value at tpower, so the operating
* point is all zero (see the bench fixture)
.param tpower = 0.4u

* supplies and references
vsupply vdd 0 pwl(0 0 {tpower} {vdd})
vcore vdd vddc 0

* filter the core current over 50 ns
* The current of a supply branch loaded by large gates rings from step to step under the
* trapezoidal rule; the filter only delays the settling it reports.
hcore icore_raw 0 vcore 1
rcore icore_raw icore_f 1k
ccore icore_f 0 50p
vlogic vddl 0 pwl(0 0 {tpower} {vdd})
vref vcmsrc 0 pwl(0 0 {tpower} 0.6)
rvcm vcmsrc vcm 1k
vbench vbench 0 pwl(0 0 {tpower} {vdd})
ibench vbench ibias pwl(0 0 {tpower} 500n)
vrefpsrc vrefpsrc 0 pwl(0 0 {tpower} 0.76675)
rrefp vrefpsrc vrefp 50
vrefnsrc vrefnsrc 0 pwl(0 0 {tpower} 0.43325)
rrefn vrefnsrc vrefn 50

* power-down falls at 5 us, reset held, both through kit inverters
vpdin pdin 0 pwl(0 0 {tpower} {vdd} 5u {vdd} 5.005u 0)
xpd1 pdin 0 0 vddl vddl pdb sky130_fd_sc_hd__inv_1
xpd2 pdb 0 0 vddl vddl pd sky130_fd_sc_hd__inv_1
vrstin rstin 0 0
xrs1 rstin 0 0 vddl vddl rst sky130_fd_sc_hd__inv_1
xrs2 rst 0 0 vddl vddl rstb sky130_fd_sc_hd__inv_1

* park the DAC at bit 0
vbit bitq 0 0
xselpb bitq vddl 0 0 vddl vddl selpb sky130_fd_sc_hd__nand2_1
xselp selpb 0 0 vddl vddl selp sky130_fd_sc_hd__inv_1
xbitb bitq 0 0 vddl vddl bitqb sky130_fd_sc_hd__inv_1
xselnb bitqb vddl 0 0 vddl vddl selnb sky130_fd_sc_hd__nand2_1
xseln selnb 0 0 vddl vddl seln sky130_fd_sc_hd__inv_1

* both integrators with their next-stage loads
* The DAC and comparator run from vddl, so i(vsupply) stays the integrators' own current.
xint1 vddc 0 ibias pd pdb vcm rst rstb vcm vcm dacp dacn vg1p vg1n x1p x1n pbias integrator1
xdac vddl 0 vrefp vrefn selp selpb seln selnb dacp dacn dac
xint2 vdd 0 pd pdb vcm rst rstb x1p x1n x2p x2n pbias integrator2
vgclk gclk 0 0
xsum 0 x1p x1n x2p x2n dacn dacp sump sumn summer
xcmp vddl 0 gclk pd sump sumn latp latn comparator

.include circuits/integrator_core.spice
.include circuits/integrator2_core.spice
.include circuits/integrator1_rc.spice
.include circuits/integrator2_rc.spice
.include circuits/integrator.spice
.include circuits/comparator.spice

.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n) v(pd) i(vsupply) v(icore_f)
tran 10n 40u

* analog current in power-down
meas tran ipd_avg avg i(vsupply) from=2u to=4.9u
let ipd_analog_na = -1e9 * ipd_avg
echo "ipd_analog_na = $&ipd_analog_na"

* integrator 1 core current within 2% of final
let icore = v(icore_f)
meas tran icore_final avg icore from=38u to=40u
let ierr = abs(icore / icore_final - 1)
meas tran tbias when ierr=0.02 cross=last
let bias_us = (tbias - 5u) * 1e6
echo "bias_us = $&bias_us"

* output common mode within 10 mV of vcm
let cm1 = (v(x1p) + v(x1n)) / 2
let cm2 = (v(x2p) + v(x2n)) / 2
let cmerr = max(abs(cm1 - 0.6), abs(cm2 - 0.6))
meas tran tcm when cmerr=0.01 cross=last
let cm_us = (tcm - 5u) * 1e6

* report the whole record as the bound when the last period is still outside the band
meas tran cmerr_last max cmerr from=38.05u to=40u
if cmerr_last > 0.01
  echo "common mode still outside 10 mV in the last period"
  let cm_us = 35
end
echo "cm_us = $&cm_us"
meas tran cm1_end avg cm1 from=38u to=40u
meas tran cm2_end avg cm2 from=38u to=40u
let cm1_final_mv = 1000 * (cm1_end - 0.6)
let cm2_final_mv = 1000 * (cm2_end - 0.6)
echo "cm1_final_mv = $&cm1_final_mv"
echo "cm2_final_mv = $&cm2_final_mv"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
