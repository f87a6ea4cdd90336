* Active-RC integrators

* first integrator
.subckt integrator1 vdd vss ibias pd pdb vcm rst rstb inp inn dacp dacn vgp vgn outp outn pbias
xcore vdd vss ibias pd pdb vcm vgp vgn outp outn outp outn pbias integrator_core
xrc vss vdd rst rstb inp inn dacp dacn vgp vgn outp outn integrator1_rc
.ends integrator1

* second integrator
.subckt integrator2 vdd vss pd pdb vcm rst rstb inp inn outp outn pbias
xcore vdd vss pd vcm vgp vgn outp outn outp outn pbias integrator2_core
xrc vss vdd rst rstb inp inn vgp vgn outp outn integrator2_rc
.ends integrator2
