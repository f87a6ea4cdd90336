* Inverter OTA
.subckt ota vdd vss inp inn outp outn pbias nbias cmctl

* top mirror source
xtop vtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=80.6 ps=80.6 ; 8 units, 1.0 uA, near 100 mV drop

* inverter driving outn
xpa outn inp vtop vtop sky130_fd_pr__pfet_01v8 w=90 l=0.72 ad=26.1 as=26.1 pd=180.6 ps=180.6 ; 65 um2 for 0.7 mV offset sigma, short L keeps Vsg near 0.89 V at ss_cold
xna outn inp vbot vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; 64 um2, weak inversion, gm/Id near 24 /V

* inverter driving outp
xpb outp inn vtop vtop sky130_fd_pr__pfet_01v8 w=90 l=0.72 ad=26.1 as=26.1 pd=180.6 ps=180.6 ; 65 um2 for 0.7 mV offset sigma, short L keeps Vsg near 0.89 V at ss_cold
xnb outp inn vbot vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; 64 um2, weak inversion, gm/Id near 24 /V

* bottom mirror sink
xbot vbot nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; 5 units, 0.59 uA after DIBL, centres the CMFB range
xcm vbot cmctl vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7 ; 7.5 units, 0.47 uA steered for CM loop gain

* wire loads (estimates)
cw1 vtop vss 10f
cw2 vbot vss 10f
cw3 outp vss 5f
cw4 outn vss 5f
.ends ota
