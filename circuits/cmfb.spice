* Continuous-time CMFB
.subckt cmfb vdd vss sensep sensen vcm pbias pd cmctl

* tail sources, one for each pair
xtaila taila pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 PMOS unit, 0.125 uA
xtailb tailb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 PMOS unit, 0.125 uA

* one pair for each output against vcm
* Each output has its own pair so that a differential swing moves the two pairs in opposite
* directions and cancels in the sum; one shared tail would shift the CM with the swing squared.
xsa vss sensep taila taila sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6 ; wide and short for Vsg near 0.85 V at ss_cold
xra cmctl vcm taila taila sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsb vss sensen tailb tailb sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xrb cmctl vcm tailb tailb sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* control diode
xd cmctl cmctl vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; 2 NMOS units, 0.125 uA at balance, so the 7.5-unit steered device gets 0.47 uA

* power-down clamp
xpd cmctl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads (estimates)
cw1 taila vss 5f
cw2 tailb vss 5f
cw3 cmctl vss 5f
.ends cmfb
