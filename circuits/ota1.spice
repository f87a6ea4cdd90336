* Inverter OTA of integrator 1, twice the current of integrator 2's
* Its loaded gain, gm of the two inverters times about 0.85 Mohm of R2, the summer's branches and
* its own output resistance in parallel, reaches 30 dB at ff_hot with 1 uA per inverter. Every
* device is twice the width of integrator 2's OTA, so each runs at the same current density,
* with the same Vgs and mirror drops.
.subckt ota1 vdd vss inp inn outp outn pbias cmctl

* top mirror source
* The sink runs with about 190 mV across it against its CMFB diode's 510 mV and carries about
* 3 % less than eight times the diode's current. Two of the top mirror's 64 fingers are off,
* so the CMFB balances with its outputs at vcm instead of about 2.6 mV above it.
xtop vtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=496 l=4 nf=62 ad=143.84 as=143.84 pd=1028.0 ps=1028.0 ; 62 fingers of 8/4, 1.94 uA, keeps 98 % of its current at 100 mV, slow and cold
xtopoff vtop vdd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; the two off fingers, drawn in the top mirror's rows

* inverter driving outn
xpa outn inp vtop vtop sky130_fd_pr__pfet_01v8 w=180 l=0.72 nf=20 ad=52.2 as=52.2 pd=371.6 ps=371.6 ; 1 uA at the current density of 0.5 uA in 90/0.72, so Vsg stays near 0.89 V at ss_cold; 130 um2
xna outn inp vbot vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6 ; 256 um2, deep weak inversion at 1 uA, lifts vbot by about 25 mV

* inverter driving outp
xpb outp inn vtop vtop sky130_fd_pr__pfet_01v8 w=180 l=0.72 nf=20 ad=52.2 as=52.2 pd=371.6 ps=371.6 ; as xpa
xnb outp inn vbot vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6 ; as xna

* bottom sink, all of it steered by the CMFB
* An NMOS mirror keeps only about 97 % of its current at 100 mV, slow and cold, so the
* CM loop sets this current and its output conductance stays inside that loop.
xbot vbot cmctl vss vss sky130_fd_pr__nfet_01v8 w=128 l=8 nf=16 ad=37.12 as=37.12 pd=265.3 ps=265.3 ; 16 fingers of 8/8 against the CMFB's 2-finger diode, long L for low DIBL at its 140 mV drain
.ends ota1
