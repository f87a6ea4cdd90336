* Modulator top level
* vdda feeds the analog blocks and the comparator, vddd the re-timer; the chip joins them.
.subckt modulator vdda vddd vss inp inn vrefp vrefn vcm ibias clk pd rst bit

* clock gate, re-timing and DAC drive
xretimer vddd vss clk pd rst latp latn gclk bit rsti rstib pdi pdib selp selpb seln selnb retimer

* loop filter
xint1 vdda vss ibias pdi pdib vcm rsti rstib inp inn dacp dacn vg1p vg1n x1p x1n pbias integrator1
xint2 vdda vss pdi pdib vcm rsti rstib x1p x1n x2p x2n pbias integrator2

* feedback DAC switches
xdac vdda vss vrefp vrefn selp selpb seln selnb dacp dacn dac

* summer, direct path crossed for -d0 v
xsum vss x1p x1n x2p x2n dacn dacp sump sumn summer

* quantizer
xcmp vdda vss gclk pdi sump sumn latp latn comparator
.ends modulator
