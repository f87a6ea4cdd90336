* Clock gate and re-timer
.subckt retimer vdd vss clk pd rst latp latn gclk bit rsti rstib pdi pdib selp selpb seln selnb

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
* Power-down opens all four switch pairs: the flop is cleared and pdib blocks both NANDs.
xselpb bitq pdib vss vss vdd vdd selpb sky130_fd_sc_hd__nand2_1
xselp selpb vss vss vdd vdd selp sky130_fd_sc_hd__inv_1
xbitb bitq vss vss vdd vdd bitqb sky130_fd_sc_hd__inv_1
xselnb bitqb pdib vss vss vdd vdd selnb sky130_fd_sc_hd__nand2_1
xseln selnb vss vss vdd vdd seln sky130_fd_sc_hd__inv_1
.ends retimer
