* Bench fixture

.param tclk = 1.953125u
.param vcm_ref = 0.6
.param fs_peak = 0.3335

* power-up: every bench source starts at zero and reaches its value at tpower
* At zero supply the only operating point is all nodes at zero, and the transient then
* powers the macro up as a user does. Solved at full supply, the operating point had false
* solutions: a chain of res_xhigh_po segments in the summer held its inner nodes at +-1 kV
* (see the summer). The summer now has no such chain; the start from zero stays, as no
* other false solution can be ruled out for an operating point at full supply.
.param tpower = 0.4u

* bench references, 50 ohm output impedance
vvcm vcm_s 0 pwl(0 0 {tpower} {vcm_ref})
rvcm vcm_s vcm 50
vvrefp vrefp_s 0 pwl(0 0 {tpower} {vcm_ref + fs_peak/2})
rvrefp vrefp_s vrefp 50
vvrefn vrefn_s 0 pwl(0 0 {tpower} {vcm_ref - fs_peak/2})
rvrefn vrefn_s vrefn 50

* bias current from its own bench rail
vibsup ibsup 0 pwl(0 0 {tpower} {vdd})
iibias ibsup ibias pwl(0 0 {tpower} 500n)
ribias ibsup ibias 1g

* clock, 50% duty at mid-swing, 5 ns edges, 100 ohm source, first rise at clock_delay + T/4
* Each edge is a 5 ns ramp written as five straight pieces. Their corners keep ngspice's step
* short through the edge; single steps of about 1 ns across it flipped latches.
* Flat corners every 2 ns for 30 ns after each rise keep the step short through the
* comparator's decision, which at ss_cold ends up to 15 ns after the strobe. One 2.1 ns
* step across it flipped the re-timer's reset flop in the simulator alone.
vclk clk_s 0 pwl(0 0 {tclk/4 + 0n} {vdd*0} {tclk/4 + 1n} {vdd*0.2} {tclk/4 + 2n} {vdd*0.4} {tclk/4 + 3n} {vdd*0.6} {tclk/4 + 4n} {vdd*0.8} {tclk/4 + 5n} {vdd*1}
+ {tclk/4 + 7n} {vdd} {tclk/4 + 9n} {vdd} {tclk/4 + 11n} {vdd} {tclk/4 + 13n} {vdd} {tclk/4 + 15n} {vdd} {tclk/4 + 17n} {vdd} {tclk/4 + 19n} {vdd} {tclk/4 + 21n} {vdd} {tclk/4 + 23n} {vdd} {tclk/4 + 25n} {vdd} {tclk/4 + 27n} {vdd} {tclk/4 + 29n} {vdd} {tclk/4 + 31n} {vdd} {tclk/4 + 33n} {vdd} {tclk/4 + 35n} {vdd}
+ {3*tclk/4 + 0n} {vdd*1} {3*tclk/4 + 1n} {vdd*0.8} {3*tclk/4 + 2n} {vdd*0.6} {3*tclk/4 + 3n} {vdd*0.4} {3*tclk/4 + 4n} {vdd*0.2} {3*tclk/4 + 5n} {vdd*0} {tclk} 0) r=0 td={clock_delay}
rclk clk_s clk 100
