* Feedback DAC switches
* Rdac is drawn in integrator 1's input array (integrator1_rc) and R0 in the summer.
.subckt dac vdd vss vrefp vrefn selp selpb seln selnb dacp dacn

* reference switches
* Use lvt transmission gates, because at vrefp, 1.62 V and ss the standard-Vt gate measured 18 kohm.
* Each gate pair has its own drive, so power-down opens all four and neither reference carries current.
xppn dacp selp vrefp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt, 1.4 kohm worst at ss_cold, below 0.1% of Rdac
xppp dacp selpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpnn dacp seln vrefn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpnp dacp selnb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnpn dacn selp vrefn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnpp dacn selpb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnnn dacn seln vrefp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnnp dacn selnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends dac
