* Low-supply bias mirror
.subckt bias vdd vss ibias pd pdb pbias

* input diode
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3 ; 4 fingers of 8/4, weak inversion

* PMOS reference branch
xnref pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3 ; the diode's twin, 0.5 uA
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=4 nf=16 ad=37.1 as=37.1 pd=265.3 ps=265.3 ; 16 fingers of 8/4, 0.5 uA, the unit of every PMOS mirror

* power-down clamps
xpdn ibias pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; sinks ibias in power-down
xpdp pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends bias
