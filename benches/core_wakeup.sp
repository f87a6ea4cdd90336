* Integrator core wake-up from power-down

* supplies and references
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
vref vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
vbench vbench 0 {vdd}
ibench vbench ibias 500n

* power-down falls at 5 us, reset held, both through kit inverters
vpdin pdin 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
xpd1 pdin 0 0 vddl vddl pdb sky130_fd_sc_hd__inv_1
xpd2 pdb 0 0 vddl vddl pd sky130_fd_sc_hd__inv_1
vrstin rstin 0 0
xrs1 rstin 0 0 vddl vddl rst sky130_fd_sc_hd__inv_1
xrs2 rst 0 0 vddl vddl rstb sky130_fd_sc_hd__inv_1

* both integrators with their next-stage loads
xint1 vdd 0 ibias pd pdb vcm rst rstb vcm vcm vg1p vg1n x1p x1n pbias nbias integrator1
xdacp vg1p vcm 0 rdac
xdacn vg1n vcm 0 rdac
xint2 vdd 0 pd pdb vcm rst rstb x1p x1n x2p x2n pbias nbias integrator2
xs1p x1p s1p vcm 0 sumload
xs1n x1n s1n vcm 0 sumload
xs2p x2p s2p vcm 0 sumload
xs2n x2n s2n vcm 0 sumload

* Rdac, 10 x 200 kohm
.subckt rdac a b vss
xr1 a n1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr8 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr9 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr10 n9 b vss sky130_fd_pr__res_high_po w=0.35 l=200
.ends rdac

* summing branch, Rf 2.13 Mohm with 1.17 pF, to a node behind 1 Mohm and 2.5 pF
.subckt sumload x s ref vss
xr1 x n1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xr2 n1 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xr3 n2 n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xr4 n3 n4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xr5 n4 n5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xr6 n5 n6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xr7 n6 n7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xr8 n7 n8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xr9 n8 n9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xr10 n9 s vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xcf x s sky130_fd_pr__cap_mim_m3_1 w=24.07 l=24.07
xrs s ref vss sky130_fd_pr__res_high_po w=0.35 l=1004
xcs s ref sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
.ends sumload

.include circuits/integrator_core.spice
.include circuits/integrator.spice

.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n) v(pd) i(vsupply) @m.xint1.xcore.xota.xtop.msky130_fd_pr__pfet_01v8[id]
tran 10n 40u

* analog current in power-down
meas tran ipd_avg avg i(vsupply) from=2u to=4.9u
let ipd_analog_na = -1e9 * ipd_avg
echo "ipd_analog_na = $&ipd_analog_na"

* OTA1 current within 2% of final
let iota = @m.xint1.xcore.xota.xtop.msky130_fd_pr__pfet_01v8[id]
meas tran iota_final avg iota from=38u to=40u
let ierr = abs(iota / iota_final - 1)
meas tran tbias when ierr=0.02 cross=last
let bias_us = (tbias - 5u) * 1e6
echo "bias_us = $&bias_us"

* output common mode within 10 mV of vcm
let cm1 = (v(x1p) + v(x1n)) / 2
let cm2 = (v(x2p) + v(x2n)) / 2
let cmerr = max(abs(cm1 - 0.6), abs(cm2 - 0.6))
meas tran tcm when cmerr=0.01 cross=last
let cm_us = (tcm - 5u) * 1e6
echo "cm_us = $&cm_us"
meas tran cm1_end avg cm1 from=38u to=40u
meas tran cm2_end avg cm2 from=38u to=40u
let cm1_final_mv = 1000 * (cm1_end - 0.6)
let cm2_final_mv = 1000 * (cm2_end - 0.6)
echo "cm1_final_mv = $&cm1_final_mv"
echo "cm2_final_mv = $&cm2_final_mv"
.endc
.end
