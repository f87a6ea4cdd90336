* Bench fixture

.param tclk = 1.953125u
.param vcm_ref = 0.6
.param fs_peak = 0.3335

* bench references, 50 ohm output impedance
vvcm vcm_s 0 {vcm_ref}
rvcm vcm_s vcm 50
vvrefp vrefp_s 0 {vcm_ref + fs_peak/2}
rvrefp vrefp_s vrefp 50
vvrefn vrefn_s 0 {vcm_ref - fs_peak/2}
rvrefn vrefn_s vrefn 50

* bias current from its own bench rail
vibsup ibsup 0 {vdd}
iibias ibsup ibias 500n
ribias ibsup ibias 1g

* clock, 50% duty at mid-swing, 5 ns edges, 100 ohm source, first rise at clock_delay + T/4
* Each edge is a 5 ns ramp written as five straight pieces. Their corners keep ngspice's step
* short through the edge; single steps of about 1 ns across it flipped latches.
vclk clk_s 0 pwl(0 0 {tclk/4 + 0n} {vdd*0} {tclk/4 + 1n} {vdd*0.2} {tclk/4 + 2n} {vdd*0.4} {tclk/4 + 3n} {vdd*0.6} {tclk/4 + 4n} {vdd*0.8} {tclk/4 + 5n} {vdd*1}
+ {3*tclk/4 + 0n} {vdd*1} {3*tclk/4 + 1n} {vdd*0.8} {3*tclk/4 + 2n} {vdd*0.6} {3*tclk/4 + 3n} {vdd*0.4} {3*tclk/4 + 4n} {vdd*0.2} {3*tclk/4 + 5n} {vdd*0} {tclk} 0) r=0 td={clock_delay}
rclk clk_s clk 100
