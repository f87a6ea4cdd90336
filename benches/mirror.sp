* Mirror compliance of integrator 1's core

* supplies and references
vsupply vdd 0 {vdd}
vref vcm 0 0.6
vpd pd 0 0
vpdb pdb 0 {vdd}

* top mirror, inputs low
* The PMOS inputs are fully on, so the mirror's drop is the drop from vdd to the outputs.
vbencht vbencht 0 {vdd}
ibencht vbencht ibiast 500n
vdroptop vdd topset dc 0.1
vtop topset outt 0
xtop vdd 0 ibiast pd pdb vcm 0 0 outt outt vcm vcm pbiast integrator_core

* bottom sink, inputs high
* The CMFB senses vcm and balances, so it sets the sink to its design current.
vbenchb vbenchb 0 {vdd}
ibenchb vbenchb ibiasb 500n
vdropbot botset 0 dc 0.1
vbot botset outb 0
xbot vdd 0 ibiasb pd pdb vcm vdd vdd outb outb vcm vcm pbiasb integrator_core

.include circuits/integrator_core.spice

.control
set num_threads=1

* currents with 100 mV across each mirror
op
let itop100 = abs(i(vtop))
let ibot100 = abs(i(vbot))

* currents with 200 mV across each mirror
alter vdroptop dc=0.2
alter vdropbot dc=0.2
op
let itop200 = abs(i(vtop))
let ibot200 = abs(i(vbot))

* report each mirror's current kept at 100 mV
let top_current_ua = 1e6 * op2.itop200
let bottom_current_ua = 1e6 * op2.ibot200
let top_ratio_pct = 100 * op1.itop100 / op2.itop200
let bottom_ratio_pct = 100 * op1.ibot100 / op2.ibot200
echo "top_current_ua = $&top_current_ua"
echo "bottom_current_ua = $&bottom_current_ua"
echo "top_ratio_pct = $&top_ratio_pct"
echo "bottom_ratio_pct = $&bottom_ratio_pct"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
