Input-referred noise of the loop filter at the corner
.include circuits/integrator2_core.spice
.include circuits/integrator1_rc.spice
.include circuits/integrator2_rc.spice
.include circuits/integrator.spice
.include circuits/comparator.spice

* supply, references and bias; the DAC references both at vcm
* The loop is open at the DAC, so a parked DAC level would rail integrator 1 at DC. Both
* references at vcm hold the DAC node where the loop holds it on average, through its switches.
vsupply vdd 0 {vdd}
vcm vcm 0 0.6
vbench vbench 0 {vdd}
ibench vbench ibias 500n
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vgclk gclk 0 0
vselp selp 0 {vdd}
vselpb selpb 0 0
vseln seln 0 0
vselnb selnb 0 {vdd}

* differential input about vcm
vin diff 0 dc 0 ac 1
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5

* loop filter, wired as at the top level, the comparator as load
xint1 vdd 0 ibias pd pdb vcm rst rstb inp inn dacp dacn vg1p vg1n x1p x1n pbias integrator1
xint2 vdd 0 pd pdb vcm rst rstb x1p x1n x2p x2n pbias integrator2
xdac vdd 0 vcm vcm selp selpb seln selnb dacp dacn dac
xsum 0 x1p x1n x2p x2n dacn dacp sump sumn summer
xcmp vdd 0 gclk pd sump sumn latp latn comparator

* body noise of the summer's res_xhigh_po resistors
* The kit's res_xhigh_po body is a voltage-dependent resistor, which ngspice treats as
* noiseless. Where the bench finds it silent (xhigh_noise = 1), each branch gets a noise
* current of 4kT/R across it: the open-circuit noise of a plain resistor of the same value
* through a transconductance of 1/R.
rnf1p nf1p 0 {rf1}
gnf1p x1p sump nf1p 0 {xhigh_noise/rf1}
rnf2p nf2p 0 {rf2}
gnf2p x2p sump nf2p 0 {xhigh_noise/rf2}
rn0p n0p 0 {r0}
gn0p dacn sump n0p 0 {xhigh_noise/r0}
rnxp nxp 0 {rx}
gnxp x1p x2n nxp 0 {xhigh_noise/rx}
rnf1n nf1n 0 {rf1}
gnf1n x1n sumn nf1n 0 {xhigh_noise/rf1}
rnf2n nf2n 0 {rf2}
gnf2n x2n sumn nf2n 0 {xhigh_noise/rf2}
rn0n n0n 0 {r0}
gn0n dacp sumn n0n 0 {xhigh_noise/r0}
rnxn nxn 0 {rx}
gnxn x1n x2p nxn 0 {xhigh_noise/rx}

.control
set num_threads=1
op
let x1_mv = 1000 * (v(x1p) - v(x1n))
let x2_mv = 1000 * (v(x2p) - v(x2n))
echo "x1_mv = $&x1_mv"
echo "x2_mv = $&x2_mv"

* noise at the comparator input, referred to the modulator input
noise v(sump, sumn) vin dec 50 1 4k
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
