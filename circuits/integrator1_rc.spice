* Input array of integrator 1

* R1 = Rdac = 2 Mohm and C1 = 3.9 pF, so RC is 1.20 T/c1 at tt. The benches that load or
* measure integrator 1's passives use this cell, so they follow it.
.subckt integrator1_rc vss vdd rst rstb inp inn dacp dacn vgp vgn outp outn

* R1, positive side
xr1p1 inp r1p1 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 10 x 200 kohm at tt
xr1p2 r1p1 r1p2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1p3 r1p2 r1p3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1p4 r1p3 r1p4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1p5 r1p4 r1p5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1p6 r1p5 r1p6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1p7 r1p6 r1p7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1p8 r1p7 r1p8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1p9 r1p8 r1p9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1p10 r1p9 vgp vss sky130_fd_pr__res_high_po w=0.35 l=200

* R1, negative side
xr1n1 inn r1n1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1n2 r1n1 r1n2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1n3 r1n2 r1n3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1n4 r1n3 r1n4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1n5 r1n4 r1n5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1n6 r1n5 r1n6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1n7 r1n6 r1n7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1n8 r1n7 r1n8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1n9 r1n8 r1n9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr1n10 r1n9 vgn vss sky130_fd_pr__res_high_po w=0.35 l=200

* Rdac, positive DAC node
* Each Rdac crosses into the opposite virtual ground, so the integrator takes u - v.
xrdp1 dacp rdp1 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; the same segments as R1, so their ratio is drawn in one array
xrdp2 rdp1 rdp2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdp3 rdp2 rdp3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdp4 rdp3 rdp4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdp5 rdp4 rdp5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdp6 rdp5 rdp6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdp7 rdp6 rdp7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdp8 rdp7 rdp8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdp9 rdp8 rdp9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdp10 rdp9 vgn vss sky130_fd_pr__res_high_po w=0.35 l=200

* Rdac, negative DAC node
xrdn1 dacn rdn1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdn2 rdn1 rdn2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdn3 rdn2 rdn3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdn4 rdn3 rdn4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdn5 rdn4 rdn5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdn6 rdn5 rdn6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdn7 rdn6 rdn7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdn8 rdn7 rdn8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdn9 rdn8 rdn9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdn10 rdn9 vgp vss sky130_fd_pr__res_high_po w=0.35 l=200

* feedback capacitors, bottom plate on the output, drawn as 8 units a side in common centroid
xcp1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73 ; 8 x 0.489 pF per side, 3.91 pF with the perimeter term
xcp2 vgp outn sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcp3 vgp outn sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcp4 vgp outn sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcp5 vgp outn sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcp6 vgp outn sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcp7 vgp outn sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcp8 vgp outn sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcn1 vgn outp sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcn2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcn3 vgn outp sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcn4 vgn outp sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcn5 vgn outp sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcn6 vgn outp sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcn7 vgn outp sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73
xcn8 vgn outp sky130_fd_pr__cap_mim_m3_1 w=11 l=21.73

* reset switches
xsnp vgp rst outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; long L keeps the open leakage under 1 pA at ff_hot
xspp vgp rstb outn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsnn vgn rst outp vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xspn vgn rstb outp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends integrator1_rc
