* OTA1 input offset

* supplies and references
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
vref vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
vbench vbench 0 {vdd}
ibench vbench ibias 500n
vrefpsrc vrefpsrc 0 0.76675
rrefp vrefpsrc vrefp 50
vrefnsrc vrefnsrc 0 0.43325
rrefn vrefnsrc vrefn 50
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 {vdd}
vrstb rstb 0 0

* park the DAC at bit 0, through kit gates
vbit bitq 0 0
xselpb bitq vddl 0 0 vddl vddl selpb sky130_fd_sc_hd__nand2_1
xselp selpb 0 0 vddl vddl selp sky130_fd_sc_hd__inv_1
xbitb bitq 0 0 vddl vddl bitqb sky130_fd_sc_hd__inv_1
xselnb bitqb vddl 0 0 vddl vddl selnb sky130_fd_sc_hd__nand2_1
xseln selnb 0 0 vddl vddl seln sky130_fd_sc_hd__inv_1
xdac vddl 0 vrefp vrefn selp selpb seln selnb dacp dacn dac

* first integrator in reset, each inverter settles at its own trip point
* R1 is fed from the DAC outputs, so no DC current reaches the virtual grounds and no switch drop adds to the offset.
xint1 vdd 0 ibias pd pdb vcm rst rstb dacp dacn dacp dacn vgp vgn outp outn pbias integrator1

* next stages, integrator 2 also in reset
xint2 vdd 0 pd pdb vcm rst rstb outp outn out2p out2n pbias integrator2
vgclk gclk 0 0
xsum 0 outp outn out2p out2n dacn dacp sump sumn summer
xcmp vddl 0 gclk pd sump sumn latp latn comparator

.include circuits/integrator_core.spice
.include circuits/integrator2_core.spice
.include circuits/integrator1_rc.spice
.include circuits/integrator2_rc.spice
.include circuits/integrator.spice
.include circuits/comparator.spice

.control
set num_threads=1
op
let ota1_offset_mv = 1000 * (v(vgp) - v(vgn))
echo "ota1_offset_mv = $&ota1_offset_mv"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
