* Low-supply bias mirror
.subckt bias vdd vss ibias pd pdb pbias nbias

* input diode
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3 ; 4 units of 2/2, weak inversion so the mirrors saturate near 100 mV

* PMOS reference branch
xnref pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3 ; 4 units, 0.5 uA
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 ; 4 units of 4/1, 0.5 uA

* gate line of the NMOS mirrors
xrf ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm keeps the ibias pin apart from the mirror gates

* power-down clamps
xpdn ibias pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; sinks ibias in power-down
xpdp pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire loads (estimates)
cw1 ibias vss 10f
cw2 pbias vss 10f
cw3 nbias vss 10f
.ends bias
