* Continuous-time CMFB
.subckt cmfb vdd vss sensep sensen vcm pbias pd cmctl

* tail sources, one for each pair
xtaila taila pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=4 ad=18.6 as=18.6 pd=130.3 ps=130.3 ; 4 fingers of 16/4, 0.25 uA
xtailb tailb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=4 ad=18.6 as=18.6 pd=130.3 ps=130.3 ; 4 fingers of 16/4, 0.25 uA

* one pair for each output against vcm
* Each output has its own pair so that a differential swing moves the two pairs in opposite
* directions and cancels in the sum; one shared tail would shift the CM with the swing squared.
xsa dump sensep taila taila sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=13.92 as=13.92 pd=98.3 ps=98.3 ; lvt keeps the tails out of triode at ss_cold; 96 um2, as 48 um2 left the settled CM over 30 samples up to 6.6 mV off
xra cmctl vcm taila taila sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=13.92 as=13.92 pd=98.3 ps=98.3
xsb dump sensen tailb tailb sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=13.92 as=13.92 pd=98.3 ps=98.3
xrb cmctl vcm tailb tailb sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=13.92 as=13.92 pd=98.3 ps=98.3

* sense-side diode
* The sense drains would otherwise sit at vss, about 0.4 V below the reference drains,
* and the pairs' output conductance would then move the balance point off vcm.
xds dump dump vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 ; the control diode's twin

* control diode
xd cmctl cmctl vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 ; 2 fingers of 8/8, 0.25 uA at balance, so the 8-finger sink of integrator 2 gets 1.0 uA and the 16-finger one of integrator 1 2.0 uA

* power-down clamp
xpd cmctl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmfb
