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
vclk clk_s 0 pulse(0 {vdd} {clock_delay + tclk/4} 5n 5n {tclk/2 - 5n} {tclk})
rclk clk_s clk 100
