* Inverter OTA
.subckt ota vdd vss inp inn outp outn pbias cmctl

* top mirror source
* The sink runs with about 190 mV across it against its CMFB diode's 510 mV and carries about
* 3 % less than four times the diode's current. The top mirror is 31/32 of sixteen unit
* fingers (as if one finger in 32 were off, as drawn in OTA1), so the CMFB balances with its
* outputs at vcm instead of about 2.6 mV above it. Its 15.5 um fingers are drawn as they are,
* in rows of their own beside the CMFB's 16/4 tails.
xtop vtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=248 l=4 nf=16 ad=71.92 as=71.92 pd=505.3 ps=505.3 ; 16 fingers of 15.5/4, 0.97 uA, keeps 98 % of its current at 100 mV, slow and cold

* inverter driving outn
xpa outn inp vtop vtop sky130_fd_pr__pfet_01v8 w=90 l=0.72 nf=6 ad=26.1 as=26.1 pd=183.5 ps=183.5 ; 65 um2 for 0.7 mV offset sigma, short L keeps Vsg near 0.89 V at ss_cold; 6 fingers of 15, the fewest even count within OTA1's 18 um fingers
xna outn inp vbot vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=2 ad=9.28 as=9.28 pd=65.2 ps=65.2 ; 2 fingers of 16/4 as in OTA1, 128 um2, deep weak inversion, lifts vbot by about 25 mV

* inverter driving outp
xpb outp inn vtop vtop sky130_fd_pr__pfet_01v8 w=90 l=0.72 nf=6 ad=26.1 as=26.1 pd=183.5 ps=183.5 ; as xpa
xnb outp inn vbot vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=2 ad=9.28 as=9.28 pd=65.2 ps=65.2 ; as xna

* bottom sink, all of it steered by the CMFB
* An NMOS mirror keeps only about 97 % of its current at 100 mV, slow and cold, so the
* CM loop sets this current and its output conductance stays inside that loop.
xbot vbot cmctl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=8 ad=18.6 as=18.6 pd=132.6 ps=132.6 ; 8 fingers of 8/8 against the CMFB's 2-finger diode, long L for low DIBL at its 140 mV drain
.ends ota
