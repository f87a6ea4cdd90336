* Integrator and CMFB loop stability

* supplies and references
* vcm_ref is 0.60 V +-15 mV; rows at the ends of that range set it from signoff.
.param vcm_ref = 0.6
.param fs_peak = 0.3335
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
vref vcmsrc 0 {vcm_ref}
rvcm vcmsrc vcm 1k
vrefpsrc vrefpsrc 0 {vcm_ref + fs_peak/2}
rrefp vrefpsrc vrefp 50
vrefnsrc vrefnsrc 0 {vcm_ref - fs_peak/2}
rrefn vrefnsrc vrefn 50
vbench vbench 0 {vdd}
ibench vbench ibias 500n
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

* park the DAC at bit 0, through kit gates
vbit bitq 0 0
xselpb bitq vddl 0 0 vddl vddl selpb sky130_fd_sc_hd__nand2_1
xselp selpb 0 0 vddl vddl selp sky130_fd_sc_hd__inv_1
xbitb bitq 0 0 vddl vddl bitqb sky130_fd_sc_hd__inv_1
xselnb bitqb vddl 0 0 vddl vddl selnb sky130_fd_sc_hd__nand2_1
xseln selnb 0 0 vddl vddl seln sky130_fd_sc_hd__inv_1
xdac vddl 0 vrefp vrefn selp selpb seln selnb dacp dacn dac

* input at the parked DAC level, trimmed at DC by a bench servo on x2
* Both integrators are open at DC, so their offsets through the two OTAs in cascade would
* rail integrator 2; the quantizer holds this in the modulator. The servo integrates
* o2n - o2p into 1 F, far below the 1 Hz and 10 Hz sweep starts, and a positive input step
* moves o2 up, so this closes a negative loop. Its correction is bounded to 25 mV a side.
vinp0 inp0 0 {vcm_ref - fs_peak/2}
vinn0 inn0 0 {vcm_ref + fs_peak/2}
binp inps inp0 v = 0.025 * tanh(20 * v(servo))
binn inns inn0 v = -0.025 * tanh(20 * v(servo))
rinp inps inp 1k
rinn inns inn 1k
gservo servo 0 o2p o2n 1u
cservo servo 0 1
rservo servo 0 1g

* first integrator, broken at the OTA outputs
xcore1 vdd 0 ibias pd pdb vcm vg1p vg1n oc1p oc1n o1p o1n pbias integrator_core
vpr1p oc1p o1p dc 0 ac 0
vpr1n oc1n o1n dc 0 ac 0
ipr1p 0 o1p dc 0 ac 0
ipr1n 0 o1n dc 0 ac 0
xrc1 0 vdd rst rstb inp inn dacp dacn vg1p vg1n o1p o1n integrator1_rc

* second integrator, broken at the OTA outputs
xcore2 vdd 0 pd vcm vg2p vg2n oc2p oc2n o2p o2n pbias integrator2_core
vpr2p oc2p o2p dc 0 ac 0
vpr2n oc2n o2n dc 0 ac 0
ipr2p 0 o2p dc 0 ac 0
ipr2n 0 o2n dc 0 ac 0
xrc2 0 vdd rst rstb o1p o1n vg2p vg2n o2p o2n integrator2_rc

* summer and idle comparator, direct path crossed as at the top level
vgclk gclk 0 0
xsum 0 o1p o1n o2p o2n dacn dacp sump sumn summer
xcmp vddl 0 gclk pd sump sumn latp latn comparator

* loaded OTA copies for the DC gain
* The next integrator's virtual ground is the bench vcm, because a real integrator 2 has no virtual ground at 1 Hz.
* The summer ports the copy does not drive sit at vcm, the signal's zero.
vtp tgp 0 dc {vcm_ref} ac 0.5
vtn tgn 0 dc {vcm_ref} ac -0.5
rtp tgp g3p 1k
rtn tgn g3n 1k
xota3 vdd 0 g3p g3n a3p a3n pbias cmctl3 ota1
xcmfb3 vdd 0 a3p a3n vcm pbias pd cmctl3 cmfb
xr3 0 vdd rst rstb a3p a3n vcm vcm vcm vcm integrator2_rc
xsum3 0 a3p a3n vcm vcm vcm vcm s3p s3n summer
xcmp3 vddl 0 gclk pd s3p s3n lat3p lat3n comparator
rtp4 tgp g4p 1k
rtn4 tgn g4n 1k
xcore4 vdd 0 pd vcm g4p g4n a4p a4n a4p a4n pbias integrator2_core
xsum4 0 vcm vcm a4p a4n vcm vcm s4p s4n summer
xcmp4 vddl 0 gclk pd s4p s4n lat4p lat4n comparator

.include circuits/integrator_core.spice
.include circuits/integrator2_core.spice
.include circuits/integrator1_rc.spice
.include circuits/integrator2_rc.spice
.include circuits/integrator.spice
.include circuits/comparator.spice

* start the operating point at vcm
* With R0 in segments the kit's res_xhigh_po admits a false solution with a sum node at 14 V
* (ff_hot, integrator 2's core extracted); these only seed the first iterations.
.nodeset v(sump)={vcm_ref} v(sumn)={vcm_ref} v(o1p)={vcm_ref} v(o1n)={vcm_ref}
.nodeset v(o2p)={vcm_ref} v(o2n)={vcm_ref} v(servo)=0

.control
set num_threads=1

save all
op
print v(o1p) v(o1n) v(o2p) v(o2n) v(vg1p) v(vg1n) v(vg2p) v(sump) v(sumn) v(dacp) v(dacn) v(servo) v(a3p) v(a3n) v(a4p) v(a4n) v(pbias) v(xcore2.cmctl)
print -i(vsupply)

* report the settled output CM of each integrator against vcm
let cm1_error_mv = 1000 * abs((v(o1p) + v(o1n)) / 2 - v(vcm))
let cm2_error_mv = 1000 * abs((v(o2p) + v(o2n)) / 2 - v(vcm))
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"
let servo_mv = 1000 * (v(inps) - v(inp0))
echo "servo_mv = $&servo_mv"

* report the mirror drops of OTA2, at the current density of OTA1's core
let top_drop_mv = 1000 * (v(vdd) - v(xcore2.xota.vtop))
let bottom_drop_mv = 1000 * v(xcore2.xota.vbot)
echo "top_drop_mv = $&top_drop_mv"
echo "bottom_drop_mv = $&bottom_drop_mv"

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
echo "cmfb2_pm_deg = $&cm2_pm_deg"

shell python3 $ROOT/benches/cpu_time.py
.endc
.end
