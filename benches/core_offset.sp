* OTA1 input offset

* supplies and references
vsupply vdd 0 {vdd}
vref vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
vbench vbench 0 {vdd}
ibench vbench ibias 500n
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 {vdd}
vrstb rstb 0 0

* first integrator in reset, each inverter settles at its own trip point
xint1 vdd 0 ibias pd pdb vcm rst rstb vcm vcm vgp vgn outp outn pbias nbias integrator1
xdacp vgp vcm 0 rdac
xdacn vgn vcm 0 rdac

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

.include circuits/integrator_core.spice
.include circuits/integrator.spice

.control
set num_threads=1
op
let ota1_offset_mv = 1000 * (v(vgp) - v(vgn))
echo "ota1_offset_mv = $&ota1_offset_mv"
.endc
.end
