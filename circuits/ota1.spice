* Inverter OTA of integrator 1, twice the current of integrator 2's
* Its loaded gain, gm of the two inverters times about 0.85 Mohm of R2, the summer's branches and
* its own output resistance in parallel, reaches 30 dB at ff_hot with 1 uA per inverter. Every
* device is twice the width of integrator 2's OTA, so each runs at the same current density,
* with the same Vgs and mirror drops. Its fingers are 16 um wide where OTA2's are 8, so that
* the drawn core has half as many devices to simulate.
.subckt ota1 vdd vss inp inn outp outn pbias cmctl

* top mirror source
* The sink runs with about 190 mV across it against its CMFB diode's 510 mV and carries about
* 3 % less than eight times the diode's current. One of the top mirror's 32 fingers is off,
* so the CMFB balances with its outputs at vcm instead of about 2.6 mV above it.
xtop vtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=496 l=4 nf=31 ad=143.84 as=143.84 pd=1010.0 ps=1010.0 ; 31 fingers of 16/4, 1.94 uA, keeps 98 % of its current at 100 mV, slow and cold
xtopoff vtop vdd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; the off finger, drawn in the top mirror's rows

* inverter driving outn
xpa outn inp vtop vtop sky130_fd_pr__pfet_01v8 w=180 l=0.72 nf=10 ad=52.2 as=52.2 pd=365.8 ps=365.8 ; 10 fingers of 18/0.72, 1 uA at the current density of 0.5 uA in 90/0.72, so Vsg stays near 0.89 V at ss_cold; 130 um2
xna outn inp vbot vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=4 ad=18.56 as=18.56 pd=130.3 ps=130.3 ; 4 fingers of 16/4, 256 um2, deep weak inversion at 1 uA, lifts vbot by about 25 mV

* inverter driving outp
xpb outp inn vtop vtop sky130_fd_pr__pfet_01v8 w=180 l=0.72 nf=10 ad=52.2 as=52.2 pd=365.8 ps=365.8 ; as xpa
xnb outp inn vbot vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=4 ad=18.56 as=18.56 pd=130.3 ps=130.3 ; as xna

* bottom sink, all of it steered by the CMFB
* An NMOS mirror keeps only about 97 % of its current at 100 mV, slow and cold, so the
* CM loop sets this current and its output conductance stays inside that loop.
xbot vbot cmctl vss vss sky130_fd_pr__nfet_01v8 w=128 l=8 nf=16 ad=37.12 as=37.12 pd=265.3 ps=265.3 ; 16 fingers of 8/8 against the CMFB's 2-finger diode, long L for low DIBL at its 140 mV drain
.ends ota1
