* Feedback DAC switches
* Rdac is drawn in integrator 1's input array (integrator1_rc) and R0 in the summer.
.subckt dac vdd vss vrefp vrefn dsel dselb dacp dacn

* reference switches
* Use lvt transmission gates, because at vrefp, 1.62 V and ss the standard-Vt gate measured 18 kohm.
xppn dacp dsel vrefp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt, 1.4 kohm worst at ss_cold, below 0.1% of Rdac
xppp dacp dselb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpnn dacp dselb vrefn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpnp dacp dsel vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnpn dacn dsel vrefn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnpp dacn dselb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnnn dacn dselb vrefp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnnp dacn dsel vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire loads (estimates)
cwdacp dacp vss 5f
cwdacn dacn vss 5f
.ends dac
