* Continuous-time CMFB
.subckt cmfb vdd vss sensep sensen vcm pbias pd cmctl

* tail source
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 PMOS unit, 0.125 uA

* sense pair on the OTA outputs
xs1 vss sensep tail tail sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6 ; wide and short for Vsg near 0.85 V at ss_cold, leaving the tail 0.1 V
xs2 vss sensen tail tail sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* reference pair on vcm
xr1 cmctl vcm tail tail sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xr2 cmctl vcm tail tail sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* control diode
xd cmctl cmctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 NMOS unit, 62 nA

* power-down clamp
xpd cmctl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads (estimates)
cw1 tail vss 5f
cw2 cmctl vss 5f
.ends cmfb
