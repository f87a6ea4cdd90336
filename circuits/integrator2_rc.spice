* Passives of integrator 2

* R2 = 4 Mohm and C2 = 1.17 pF, so RC is 1.20 T/c2 at tt.
.subckt integrator2_rc vss vdd rst rstb inp inn vgp vgn outp outn

* R2, positive side
xr2p1 inp r2p1 vss sky130_fd_pr__res_high_po w=0.35 l=401 ; 10 x 400 kohm at tt, each drawn as a four-leg snake
xr2p2 r2p1 r2p2 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2p3 r2p2 r2p3 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2p4 r2p3 r2p4 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2p5 r2p4 r2p5 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2p6 r2p5 r2p6 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2p7 r2p6 r2p7 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2p8 r2p7 r2p8 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2p9 r2p8 r2p9 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2p10 r2p9 vgp vss sky130_fd_pr__res_high_po w=0.35 l=401

* R2, negative side
xr2n1 inn r2n1 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2n2 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2n3 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2n4 r2n3 r2n4 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2n5 r2n4 r2n5 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2n6 r2n5 r2n6 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2n7 r2n6 r2n7 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2n8 r2n7 r2n8 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2n9 r2n8 r2n9 vss sky130_fd_pr__res_high_po w=0.35 l=401
xr2n10 r2n9 vgn vss sky130_fd_pr__res_high_po w=0.35 l=401

* feedback capacitors, bottom plate on the output
* Magic's extraction adds about 27 fF per unit between the plates, the met4 to met3 overlap
* that the capm layer screens in silicon, so the extracted C2 reads 4.5 % high.
xcp1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 ; 2 x 0.585 pF per side
xcp2 vgp outn sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95
xcn1 vgn outp sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95
xcn2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95

* reset switches
xsnp vgp rst outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; long L keeps the open leakage under 1 pA at ff_hot
xspp vgp rstb outn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsnn vgn rst outp vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xspn vgn rstb outp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* CM loop load
* Integrator 1's stronger OTA holds R2's far end, so integrator 2's own inverters damp its
* output CM less, and its CM loop gain has a shelf near 0 dB from 300 to 500 kHz before a
* second pole: it crossed at 512 kHz with 52 deg at ff_hot. About 0.4 pF to vss at each
* output moves the crossing below the shelf, to 330 kHz; the DM loop keeps 92 deg.
xccp outp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 196 um2, bottom plate on vss
xccn outn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends integrator2_rc
