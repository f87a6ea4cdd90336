* Clock gate and re-timer
.subckt retimer vdd vss clk pd rst latp latn gclk bit rsti rstib pdi pdib dsel dselb

* power-down polarity
xpdb pd vss vss vdd vdd pdib sky130_fd_sc_hd__inv_1
xpdi pdib vss vss vdd vdd pdi sky130_fd_sc_hd__inv_1

* gate the clock in the first cell
* Keep clk on B, the input next to ground, so a running clock moves no internal node while pd holds A low.
xgate pdib clk vss vss vdd vdd clkg sky130_fd_sc_hd__and2_1
xgbuf clkg vss vss vdd vdd gclk sky130_fd_sc_hd__buf_1

* re-time the integrator reset
* The flop stores rst inverted, so pd clears it to the reset state without a clock.
xrstn rst vss vss vdd vdd rstd sky130_fd_sc_hd__inv_1
xrstff clkg rstd pdib vss vss vdd vdd rstq sky130_fd_sc_hd__dfrtn_1
xrsti rstq vss vss vdd vdd rsti sky130_fd_sc_hd__inv_1
xrstib rsti vss vss vdd vdd rstib sky130_fd_sc_hd__inv_1

* re-time the decision
xbitff clkg latp pdib vss vss vdd vdd bitq sky130_fd_sc_hd__dfrtn_1
xbit bitq vss vss vdd vdd bit sky130_fd_sc_hd__buf_1

* drive the DAC switches
xdselb bitq vss vss vdd vdd dselb sky130_fd_sc_hd__inv_1
xdsel dselb vss vss vdd vdd dsel sky130_fd_sc_hd__inv_1

* wire loads (estimates)
cwclkg clkg vss 3f
cwpdib pdib vss 3f
cwrstq rstq vss 1f
cwbitq bitq vss 2f
cwdselb dselb vss 1f
.ends retimer
