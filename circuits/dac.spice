* Resistive NRZ feedback DAC
.subckt dac vdd vss vrefp vrefn dsel dselb dacp dacn rdacp rdacn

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

* Rdac, 2 Mohm in ten segments
xrdacp0 dacp rp1 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kohm a segment at tt
xrdacp1 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacp2 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacp3 rp3 rp4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacp4 rp4 rp5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacp5 rp5 rp6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacp6 rp6 rp7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacp7 rp7 rp8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacp8 rp8 rp9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacp9 rp9 rdacp vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacn0 dacn rn1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacn1 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacn2 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacn3 rn3 rn4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacn4 rn4 rn5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacn5 rn5 rn6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacn6 rn6 rn7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacn7 rn7 rn8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacn8 rn8 rn9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdacn9 rn9 rdacn vss sky130_fd_pr__res_high_po w=0.35 l=200

* wire loads (estimates)
cwdacp dacp vss 5f
cwdacn dacn vss 5f
.ends dac
