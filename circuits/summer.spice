* Feedforward summer
* Each resistor is one res_xhigh_po device, drawn as a serpentine, with no inner nodes. The
* kit's res_xhigh_po loses resistance at kilovolts across it; a chain of ten segments let an
* operating point hold its inner nodes at +-1 kV with one segment negative, feeding a sum node
* uphill from a DAC output. A single device has only its two ends: a driven node and a sum
* node that the antenna diodes bound, so it stays far from that region. Its substrate
* capacitance sits at the two ends, as the kit models it; the sum node's share is 43 fF,
* under 2 % of that node's capacitance. The device's expression also dominated the transient's
* load time: 66 segments cost more per iteration than the loop's 300 MOSFETs.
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
xrd0p dp sump vss sky130_fd_pr__res_xhigh_po w=0.35 l=2203.47 ; R0 16.2 Mohm, conductance 0.875
xcd0p sump dp sky130_fd_pr__cap_mim_m3_1 w=8.63 l=8.63 ; 0.154 pF, the shunt capacitors scaled by R0's conductance

* negative sum, Rf1 and its shunt capacitor
xrf1n x1n sumn vss sky130_fd_pr__res_xhigh_po w=0.35 l=288.67
xcf1n sumn x1n sky130_fd_pr__cap_mim_m3_1 w=24.07 l=24.07

* Rf2 and its shunt capacitor
xrf2n x2n sumn vss sky130_fd_pr__res_xhigh_po w=0.35 l=288.67
xcf2n sumn x2n sky130_fd_pr__cap_mim_m3_1 w=24.07 l=24.07

* R0, the direct path
xrd0n dn sumn vss sky130_fd_pr__res_xhigh_po w=0.35 l=2203.47
xcd0n sumn dn sky130_fd_pr__cap_mim_m3_1 w=8.63 l=8.63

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

* wire loads (estimates)
cwsump sump vss 5f
cwsumn sumn vss 5f
.ends summer
