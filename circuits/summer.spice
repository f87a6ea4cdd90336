* Feedforward summer
.subckt summer vss x1p x1n x2p x2n dp dn sump sumn

* positive sum, Rf1 and its shunt capacitor
xrf1p0 x1p f1p1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92 ; Rf1 2.13 Mohm, conductance 6.67
xrf1p1 f1p1 f1p2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1p2 f1p2 f1p3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1p3 f1p3 f1p4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1p4 f1p4 f1p5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1p5 f1p5 f1p6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1p6 f1p6 f1p7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1p7 f1p7 f1p8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1p8 f1p8 f1p9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1p9 f1p9 sump vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xcf1p x1p sump sky130_fd_pr__cap_mim_m3_1 w=24.07 l=24.07 ; 1.17 pF, same ratio as the conductance

* Rf2 and its shunt capacitor
xrf2p0 x2p f2p1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2p1 f2p1 f2p2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2p2 f2p2 f2p3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2p3 f2p3 f2p4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2p4 f2p4 f2p5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2p5 f2p5 f2p6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2p6 f2p6 f2p7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2p7 f2p7 f2p8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2p8 f2p8 f2p9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2p9 f2p9 sump vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xcf2p x2p sump sky130_fd_pr__cap_mim_m3_1 w=24.07 l=24.07

* R0, the direct path
xrd0p0 dp d0p1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4 ; R0 16.2 Mohm, conductance 0.875
xrd0p1 d0p1 d0p2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0p2 d0p2 d0p3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0p3 d0p3 d0p4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0p4 d0p4 d0p5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0p5 d0p5 d0p6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0p6 d0p6 d0p7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0p7 d0p7 d0p8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0p8 d0p8 d0p9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0p9 d0p9 sump vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xcd0p dp sump sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07 ; 0.170 pF, 0.154 pF plus its share of the poly parasitics at the sum node

* negative sum, Rf1 and its shunt capacitor
xrf1n0 x1n f1n1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1n1 f1n1 f1n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1n2 f1n2 f1n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1n3 f1n3 f1n4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1n4 f1n4 f1n5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1n5 f1n5 f1n6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1n6 f1n6 f1n7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1n7 f1n7 f1n8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1n8 f1n8 f1n9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf1n9 f1n9 sumn vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xcf1n x1n sumn sky130_fd_pr__cap_mim_m3_1 w=24.07 l=24.07

* Rf2 and its shunt capacitor
xrf2n0 x2n f2n1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2n1 f2n1 f2n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2n2 f2n2 f2n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2n3 f2n3 f2n4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2n4 f2n4 f2n5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2n5 f2n5 f2n6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2n6 f2n6 f2n7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2n7 f2n7 f2n8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2n8 f2n8 f2n9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xrf2n9 f2n9 sumn vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.92
xcf2n x2n sumn sky130_fd_pr__cap_mim_m3_1 w=24.07 l=24.07

* R0, the direct path
xrd0n0 dn d0n1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0n1 d0n1 d0n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0n2 d0n2 d0n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0n3 d0n3 d0n4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0n4 d0n4 d0n5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0n5 d0n5 d0n6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0n6 d0n6 d0n7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0n7 d0n7 d0n8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0n8 d0n8 d0n9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xrd0n9 d0n9 sumn vss sky130_fd_pr__res_xhigh_po w=0.35 l=220.4
xcd0n dn sumn sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07

* cancel the sum node's back-injection between the integrators
* Each sum node carries 0.47 of x2, which Rf1 feeds back into x1 as x2 / 4.54 Mohm (and x1
* into x2 likewise). Through OTA1's finite output resistance this closed a positive loop that
* moved the NTF zeros at ff_hot. A crossed 4.54 Mohm branch between the integrator outputs
* injects the opposite current, and its capacitor matches the shunt capacitors' share.
xrxp0 x1p xp1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=308.2 ; 2 x 2.27 Mohm, Rf1 / 0.469
xrxp1 xp1 x2n vss sky130_fd_pr__res_xhigh_po w=0.35 l=308.2
xcxp x1p x2n sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58 ; 0.49 pF, Cf1 x 0.469 less the poly parasitics
xrxn0 x1n xn1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=308.2
xrxn1 xn1 x2p vss sky130_fd_pr__res_xhigh_po w=0.35 l=308.2
xcxn x1n x2p sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58

* antenna diodes on the comparator gates
* They also bound the sum nodes between -0.7 V and their 12.7 V breakdown, which keeps the
* operating point out of the false states of the kit's res_xhigh_po at kilovolts.
xdnp vss sump sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2 ; reverse-biased in operation
xdnn vss sumn sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2

* wire loads (estimates)
cwsump sump vss 5f
cwsumn sumn vss 5f
.ends summer
