* Modulator top level

.subckt modulator vdd vss inp inn vrefp vrefn vcm ibias clk pd rst bit
x1 vdd vdd vss inp inn vrefp vrefn vcm ibias clk pd rst bit modulator_rails
.ends modulator

* Split rails, joined at the macro pin; benches that measure the logic branch apart use this
.subckt modulator_rails vdda vddd vss inp inn vrefp vrefn vcm ibias clk pd rst bit

* clock gate, re-timing and DAC drive
xretimer vddd vss clk pd rst latp latn gclk bit rsti rstib pdi pdib dsel dselb retimer

* loop filter
xint1 vdda vss ibias pdi pdib vcm rsti rstib inp inn vg1p vg1n x1p x1n bias_a bias_b integrator1
xint2 vdda vss pdi pdib vcm rsti rstib x1p x1n x2p x2n bias_a bias_b integrator2

* feedback DAC, Rdac crossed into the virtual grounds for u - v
xdac vdda vss vrefp vrefn dsel dselb dacp dacn vg1n vg1p dac

* summer, direct path crossed for -d0 v
xsum vss x1p x1n x2p x2n dacn dacp sump sumn summer

* quantizer
xcmp vdda vss gclk pdi sump sumn latp latn comparator
.ends modulator_rails
