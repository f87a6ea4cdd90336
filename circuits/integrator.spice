* Active-RC integrators

* input resistors, feedback capacitors and reset switches
.subckt integrator_rc vss vdd rst rstb inp inn vgp vgn outp outn lseg=200 cw=30 cl=29.5

* input resistor, positive side
xrp1 inp rp1 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrp4 rp3 rp4 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrp5 rp4 rp5 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrp6 rp5 rp6 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrp7 rp6 rp7 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrp8 rp7 rp8 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrp9 rp8 rp9 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrp10 rp9 vgp vss sky130_fd_pr__res_high_po w=0.35 l={lseg}

* input resistor, negative side
xrn1 inn rn1 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrn4 rn3 rn4 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrn5 rn4 rn5 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrn6 rn5 rn6 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrn7 rn6 rn7 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrn8 rn7 rn8 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrn9 rn8 rn9 vss sky130_fd_pr__res_high_po w=0.35 l={lseg}
xrn10 rn9 vgn vss sky130_fd_pr__res_high_po w=0.35 l={lseg}

* feedback capacitors, bottom plate on the output
xcp1 vgp outn sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
xcp2 vgp outn sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
xcn1 vgn outp sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
xcn2 vgn outp sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}

* reset switches
xsnp vgp rst outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; long L keeps the open leakage under 1 pA at ff_hot
xspp vgp rstb outn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsnn vgn rst outp vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xspn vgn rstb outp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* wire loads (estimates)
cw1 vgp vss 5f
cw2 vgn vss 5f
cw3 outp vss 10f
cw4 outn vss 10f
.ends integrator_rc

* integrator 1's resistors, capacitors and reset switches, R1 = 2 Mohm and C1 = 3.9 pF
* The benches that load or measure integrator 1's passives use this cell, so they follow it.
.subckt integrator1_rc vss vdd rst rstb inp inn vgp vgn outp outn
xrc vss vdd rst rstb inp inn vgp vgn outp outn integrator_rc lseg=200 cw=30 cl=32.25 ; 10 x 200 kohm at tt, 2 x 1.95 pF, RC 1.20 T
.ends integrator1_rc

* integrator 2's resistors, capacitors, reset switches and CM loop load, R2 = 4 Mohm and
* C2 = 1.17 pF
.subckt integrator2_rc vss vdd rst rstb inp inn vgp vgn outp outn
xrc vss vdd rst rstb inp inn vgp vgn outp outn integrator_rc lseg=401 cw=16.95 cl=16.95 ; 10 x 400 kohm at tt, 2 x 0.585 pF, RC 1.20 T

* CM loop load
* Integrator 1's stronger OTA holds R2's far end, so integrator 2's own inverters damp its
* output CM less, and its CM loop gain has a shelf near 0 dB from 300 to 500 kHz before a
* second pole: it crossed at 512 kHz with 52 deg at ff_hot. About 0.4 pF to vss at each
* output moves the crossing below the shelf, to 330 kHz; the DM loop keeps 92 deg.
xccp outp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 196 um2, bottom plate on vss
xccn outn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends integrator2_rc

* first integrator
.subckt integrator1 vdd vss ibias pd pdb vcm rst rstb inp inn vgp vgn outp outn pbias
xcore vdd vss ibias pd pdb vcm vgp vgn outp outn outp outn pbias integrator_core
xrc vss vdd rst rstb inp inn vgp vgn outp outn integrator1_rc
.ends integrator1

* second integrator
.subckt integrator2 vdd vss pd pdb vcm rst rstb inp inn outp outn pbias
xota vdd vss vgp vgn outp outn pbias cmctl ota
xcmfb vdd vss outp outn vcm pbias pd cmctl cmfb
xrc vss vdd rst rstb inp inn vgp vgn outp outn integrator2_rc
.ends integrator2
