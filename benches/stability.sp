* Integrator and CMFB loop stability

* supplies and references
vsupply vdd 0 {vdd}
vref vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
vbench vbench 0 {vdd}
ibench vbench ibias 500n
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

* first integrator, broken at the OTA outputs
xcore1 vdd 0 ibias pd pdb vcm vg1p vg1n oc1p oc1n o1p o1n pbias nbias integrator_core
vpr1p oc1p o1p dc 0 ac 0
vpr1n oc1n o1n dc 0 ac 0
ipr1p 0 o1p dc 0 ac 0
ipr1n 0 o1n dc 0 ac 0
xrc1 0 vdd rst rstb vcm vcm vg1p vg1n o1p o1n integrator_rc lseg=200 cw=30 cl=29.5
xdacp vg1p vcm 0 rdac
xdacn vg1n vcm 0 rdac

* second integrator, broken at the OTA outputs
xota2 vdd 0 vg2p vg2n oc2p oc2n pbias nbias cmctl2 ota
xcmfb2 vdd 0 o2p o2n vcm pbias pd cmctl2 cmfb
vpr2p oc2p o2p dc 0 ac 0
vpr2n oc2n o2n dc 0 ac 0
ipr2p 0 o2p dc 0 ac 0
ipr2n 0 o2n dc 0 ac 0
xrc2 0 vdd rst rstb o1p o1n vg2p vg2n o2p o2n integrator_rc lseg=401 cw=16.2 cl=16.2

* summing branches
xs1p o1p s1p vcm 0 sumload
xs1n o1n s1n vcm 0 sumload
xs2p o2p s2p vcm 0 sumload
xs2n o2n s2n vcm 0 sumload

* loaded OTA copies for the DC gain, next stage's virtual ground at vcm
vtp tgp 0 dc 0.6 ac 0.5
vtn tgn 0 dc 0.6 ac -0.5
rtp tgp g3p 1k
rtn tgn g3n 1k
xota3 vdd 0 g3p g3n a3p a3n pbias nbias cmctl3 ota
xcmfb3 vdd 0 a3p a3n vcm pbias pd cmctl3 cmfb
xr3p a3p vcm 0 rnext
xr3n a3n vcm 0 rnext
xs3p a3p s3p vcm 0 sumload
xs3n a3n s3n vcm 0 sumload
rtp4 tgp g4p 1k
rtn4 tgn g4n 1k
xota4 vdd 0 g4p g4n a4p a4n pbias nbias cmctl4 ota
xcmfb4 vdd 0 a4p a4n vcm pbias pd cmctl4 cmfb
xs4p a4p s4p vcm 0 sumload
xs4n a4n s4n vcm 0 sumload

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

* R2 of the next integrator, 10 x 400 kohm
.subckt rnext a b vss
xr1 a n1 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr8 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr9 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr10 n9 b vss sky130_fd_pr__res_high_po w=0.35 l=401
.ends rnext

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
save all
op
print v(o1p) v(o1n) v(o2p) v(o2n) v(vg1p) v(vg2p) v(a3p) v(a4p) v(xcore1.xota.vtop) v(xcore1.xota.vbot) v(pbias) v(nbias) v(cmctl2)
print -i(vsupply)

* loaded DC gain
ac dec 10 1 10
let g3 = (v(a3p) - v(a3n)) / (v(g3p) - v(g3n))
let g4 = (v(a4p) - v(a4n)) / (v(g4p) - v(g4n))
let ota1_gain_db = db(g3[0])
let ota2_gain_db = db(g4[0])
echo "ota1_gain_db = $&ota1_gain_db"
echo "ota2_gain_db = $&ota2_gain_db"
alter vtp acmag=0
alter vtn acmag=0

* first integrator, voltage then current injection, differential
alter vpr1p acmag=1
alter vpr1n acmag=-1
ac dec 40 10 100meg
let tv = -(v(oc1p) - v(oc1n)) / (v(o1p) - v(o1n))
alter vpr1p acmag=0
alter vpr1n acmag=0
alter ipr1p acmag=1
alter ipr1n acmag=-1
ac dec 40 10 100meg
let ib = -(i(vpr1p) - i(vpr1n))
let ti = ib / (2 - ib)
let tdm1 = (ac2.tv * ti - 1) / (ac2.tv + ti + 2)
let tmag = db(tdm1)
let tph = 180 + 180 / pi * cph(tdm1)
meas ac dm1_ugf_hz when tmag=0 fall=last
meas ac dm1_pm_deg find tph at=dm1_ugf_hz
echo "dm_pm_deg = $&dm1_pm_deg"

* first integrator, common mode
alter ipr1p acmag=0
alter ipr1n acmag=0
alter vpr1p acmag=1
alter vpr1n acmag=1
ac dec 40 10 100meg
let tv = -(v(oc1p) + v(oc1n)) / (v(o1p) + v(o1n))
alter vpr1p acmag=0
alter vpr1n acmag=0
alter ipr1p acmag=1
alter ipr1n acmag=1
ac dec 40 10 100meg
let ib = -(i(vpr1p) + i(vpr1n))
let ti = ib / (2 - ib)
let tcm1 = (ac4.tv * ti - 1) / (ac4.tv + ti + 2)
let tmag = db(tcm1)
let tph = 180 + 180 / pi * cph(tcm1)
meas ac cm1_ugf_hz when tmag=0 fall=last
meas ac cm1_pm_deg find tph at=cm1_ugf_hz
echo "cmfb_pm_deg = $&cm1_pm_deg"
alter ipr1p acmag=0
alter ipr1n acmag=0

* second integrator, differential
alter vpr2p acmag=1
alter vpr2n acmag=-1
ac dec 40 10 100meg
let tv = -(v(oc2p) - v(oc2n)) / (v(o2p) - v(o2n))
alter vpr2p acmag=0
alter vpr2n acmag=0
alter ipr2p acmag=1
alter ipr2n acmag=-1
ac dec 40 10 100meg
let ib = -(i(vpr2p) - i(vpr2n))
let ti = ib / (2 - ib)
let tdm2 = (ac6.tv * ti - 1) / (ac6.tv + ti + 2)
let tmag = db(tdm2)
let tph = 180 + 180 / pi * cph(tdm2)
meas ac dm2_ugf_hz when tmag=0 fall=last
meas ac dm2_pm_deg find tph at=dm2_ugf_hz
echo "dm_pm_deg = $&dm2_pm_deg"

* second integrator, common mode
alter ipr2p acmag=0
alter ipr2n acmag=0
alter vpr2p acmag=1
alter vpr2n acmag=1
ac dec 40 10 100meg
let tv = -(v(oc2p) + v(oc2n)) / (v(o2p) + v(o2n))
alter vpr2p acmag=0
alter vpr2n acmag=0
alter ipr2p acmag=1
alter ipr2n acmag=1
ac dec 40 10 100meg
let ib = -(i(vpr2p) + i(vpr2n))
let ti = ib / (2 - ib)
let tcm2 = (ac8.tv * ti - 1) / (ac8.tv + ti + 2)
let tmag = db(tcm2)
let tph = 180 + 180 / pi * cph(tcm2)
meas ac cm2_ugf_hz when tmag=0 fall=last
meas ac cm2_pm_deg find tph at=cm2_ugf_hz
echo "cmfb_pm_deg = $&cm2_pm_deg"

.endc
.end
