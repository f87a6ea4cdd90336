* Feedforward summer
* Rf1, Rf2 and Rx are one res_xhigh_po device each, drawn as a serpentine with no inner node.
* The kit's res_xhigh_po turns negative at kilovolts across it, and a chain of ten 220 um
* segments once held an operating point with its inner nodes at +-1 kV, feeding a sum node
* uphill from a DAC output. R0's four 551 um segments reach that region only beyond about
* 4 kV each, and their inner nodes sat on the straight line from the DAC level to the sum
* node in the stability bench at every corner. Keep the segments few: each one's expression
* costs more per transient iteration than a MOSFET.
.subckt summer vss x1p x1n x2p x2n dp dn sump sumn

* positive sum, Rf1 and its shunt capacitor
* Each shunt capacitor has its top plate on the sum node and its bottom plate, with the plate's
* substrate capacitance, on the driven node.
xrf1p x1p sump vss sky130_fd_pr__res_xhigh_po w=0.35 l=288.67 ; Rf1 2.13 Mohm, conductance 6.67
xcf1p sump x1p sky130_fd_pr__cap_mim_m3_1 w=24.07 l=24.07 ; 1.17 pF, same ratio as the conductance

* Rf2 and its shunt capacitor
xrf2p x2p sump vss sky130_fd_pr__res_xhigh_po w=0.35 l=288.67
xcf2p sump x2p sky130_fd_pr__cap_mim_m3_1 w=24.07 l=24.07

* R0, the direct path
* R0 is four segments so that its distributed capacitance delays the step as drawn: four
* came within 0.2 % of ten in the summer bench at tt and ff_hot, where one read 3 % high.
xrd0p1 dp r0p1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=550.91 ; R0 16.2 Mohm in all, conductance 0.875
xrd0p2 r0p1 r0p2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=550.91
xrd0p3 r0p2 r0p3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=550.91
xrd0p4 r0p3 sump vss sky130_fd_pr__res_xhigh_po w=0.35 l=550.91
xcd0p sump dp sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1 ; 0.171 pF, 11 % above the conductance ratio to make up for the charge that R0's own substrate capacitance takes

* negative sum, Rf1 and its shunt capacitor
xrf1n x1n sumn vss sky130_fd_pr__res_xhigh_po w=0.35 l=288.67
xcf1n sumn x1n sky130_fd_pr__cap_mim_m3_1 w=24.07 l=24.07

* Rf2 and its shunt capacitor
xrf2n x2n sumn vss sky130_fd_pr__res_xhigh_po w=0.35 l=288.67
xcf2n sumn x2n sky130_fd_pr__cap_mim_m3_1 w=24.07 l=24.07

* R0, the direct path
xrd0n1 dn r0n1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=550.91
xrd0n2 r0n1 r0n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=550.91
xrd0n3 r0n2 r0n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=550.91
xrd0n4 r0n3 sumn vss sky130_fd_pr__res_xhigh_po w=0.35 l=550.91
xcd0n sumn dn sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1

* cancel the sum node's back-injection between the integrators
* Each sum node carries 0.47 of x2, which Rf1 feeds back into x1 as x2 / 4.54 Mohm (and x1
* into x2 likewise). Through OTA1's finite output resistance this closed a positive loop that
* moved the NTF zeros at ff_hot. A crossed 4.54 Mohm branch between the integrator outputs
* injects the opposite current, and its capacitor matches the shunt capacitors' share.
xrxp x1p x2n vss sky130_fd_pr__res_xhigh_po w=0.35 l=616.34 ; 4.54 Mohm, Rf1 / 0.469
xcxp x1p x2n sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58 ; 0.49 pF, Cf1 x 0.469 less the poly parasitics
xrxn x1n x2p vss sky130_fd_pr__res_xhigh_po w=0.35 l=616.34
xcxn x1n x2p sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58

* antenna diodes on the comparator gates
* They also bound the sum nodes between -0.7 V and their 12.7 V breakdown.
xdnp vss sump sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2 ; reverse-biased in operation
xdnn vss sumn sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
.ends summer
