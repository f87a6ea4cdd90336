Loaded OTA gain, pole and DC transfer at the corner
.include circuits/integrator2_core.spice
.include circuits/integrator1_rc.spice
.include circuits/integrator2_rc.spice
.include circuits/integrator.spice
.include circuits/comparator.spice

* supply, references and bias
vsupply vdd 0 {vdd}
vcm vcm 0 0.6
vbench vbench 0 {vdd}
ibench vbench ibias 500n
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vgclk gclk 0 0

* differential input about vcm through 1 kohm per side
vdiff diff 0 dc 0 ac 1
einp inps vcm diff 0 0.5
einn inns vcm diff 0 -0.5

* OTA1: integrator 1's core, loaded by integrator 2's input resistors and the summer
* Integrator 2's virtual ground and the summer ports that OTA1 does not drive sit at vcm.
r1p inps g1p 1k
r1n inns g1n 1k
xcore vdd 0 ibias pd pdb vcm g1p g1n o1p o1n o1p o1n pbias integrator_core
xr2 0 vdd rst rstb o1p o1n vcm vcm vcm vcm integrator2_rc
xsum1 0 o1p o1n vcm vcm vcm vcm s1p s1n summer
xcmp1 vdd 0 gclk pd s1p s1n l1p l1n comparator

* OTA2 with its CMFB and CM load capacitors, loaded by the summer
r2p inps g2p 1k
r2n inns g2n 1k
xcore2 vdd 0 pd vcm g2p g2n o2p o2n o2p o2n pbias integrator2_core
xccp o2p 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccn o2n 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xsum2 0 vcm vcm o2p o2n vcm vcm s2p s2n summer
xcmp2 vdd 0 gclk pd s2p s2n l2p l2n comparator

.control
set num_threads=1
op
let cm1_mv = 1000 * ((v(o1p) + v(o1n)) / 2 - 0.6)
let cm2_mv = 1000 * ((v(o2p) + v(o2n)) / 2 - 0.6)
echo "cm1_mv = $&cm1_mv"
echo "cm2_mv = $&cm2_mv"

* loaded gain and its -3 dB corner
ac dec 20 1 100meg
let g1 = mag(v(o1p) - v(o1n))
let g2 = mag(v(o2p) - v(o2n))
let a1 = g1[0]
let a2 = g2[0]
let corner1 = a1 / sqrt(2)
let corner2 = a2 / sqrt(2)
meas ac p1 when g1=corner1 fall=1
meas ac p2 when g2=corner2 fall=1
meas ac ugf1 when g1=1 fall=1
meas ac ugf2 when g2=1 fall=1
echo "a1 = $&a1"
echo "a2 = $&a2"

* DC transfer, in 1 mV steps about zero and coarser into saturation
* Each point of a DC sweep here needs gmin stepping, so the sweep is kept short.
dc vdiff -0.1 -0.03 0.01
wrdata transfer_low.txt v(o1p)-v(o1n) v(o2p)-v(o2n)
dc vdiff -0.025 0.025 0.001
wrdata transfer_mid.txt v(o1p)-v(o1n) v(o2p)-v(o2n)
dc vdiff 0.03 0.1 0.01
wrdata transfer_high.txt v(o1p)-v(o1n) v(o2p)-v(o2n)
.endc
.end
