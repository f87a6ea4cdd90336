* Modulator top level

.subckt modulator vdd vss inp inn vrefp vrefn vcm ibias clk pd rst bit
x1 vdd vdd vdd vss inp inn vrefp vrefn vcm ibias clk pd rst bit modulator_rails
.ends modulator

* Split rails, joined at the macro pin
* Benches measure the logic branch and integrator 1's core apart through these.
.subckt modulator_rails vdda vddc vddd vss inp inn vrefp vrefn vcm ibias clk pd rst bit

* clock gate, re-timing and DAC drive
xretimer vddd vss clk pd rst latp latn gclk bit rsti rstib pdi pdib dsel dselb retimer

* loop filter
xint1 vddc vss ibias pdi pdib vcm rsti rstib inp inn dacp dacn vg1p vg1n x1p x1n pbias integrator1
xint2 vdda vss pdi pdib vcm rsti rstib x1p x1n x2p x2n pbias integrator2

* feedback DAC switches
xdac vdda vss vrefp vrefn dsel dselb dacp dacn dac

* summer, direct path crossed for -d0 v
xsum vss x1p x1n x2p x2n dacn dacp sump sumn summer

* quantizer
xcmp vdda vss gclk pdi sump sumn latp latn comparator
.ends modulator_rails
