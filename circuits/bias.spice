* Low-supply bias mirror
.subckt bias vdd vss ibias pd pdb pbias

* input diode
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=2 ad=9.28 as=9.28 pd=65.2 ps=65.2 ; 2 fingers of 16/4, weak inversion

* PMOS reference branch
xnref pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=2 ad=9.28 as=9.28 pd=65.2 ps=65.2 ; the diode's twin, 0.5 uA
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=4 nf=8 ad=37.1 as=37.1 pd=260.6 ps=260.6 ; 8 fingers of 16/4, 0.5 uA; 16/4 is the unit finger of every PMOS mirror

* start-up kick
* The PMOS gate line holds about 7 pF across both integrators, which the 0.5 uA reference
* alone slews from vdd in 13 us. An NMOS pulls it down until a replica of the mirror carries
* more than the sink's current, which then flips the inverter and turns the kick off.
xreplica kickon pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=9.28 as=9.28 pd=65.2 ps=65.2 ; 2 fingers of 16/4, the fewest a shared row takes, 125 nA when settled
xsink kickon ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 62 nA, half the replica's settled current
xkickclamp kickon pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; kick armed at wake-up
xinvp kickgate kickon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn kickgate kickon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkick pbias kickgate kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 10 uA, slews 7 pF in well under 1 us
xkickpd kick pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; open in power-down

* power-down clamps
xpdn ibias pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; sinks ibias in power-down
xpdp pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends bias
