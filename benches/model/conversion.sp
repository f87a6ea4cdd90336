Incremental conversion of +0.2 FS from power-down on transistors
.include circuits/integrator2_core.spice
.include circuits/integrator1_rc.spice
.include circuits/integrator2_rc.spice
.include circuits/integrator.spice
.include circuits/comparator.spice
.include circuits/retimer.spice
.include circuits/modulator.spice
.param clock_delay = 0
.include benches/fixture.spice

* supply, from zero at power-up (see the fixture)
vvdd vdd 0 pwl(0 0 {tpower} {vdd})

* +0.2 FS, 1 kohm source per side
vinp inp_s 0 pwl(0 0 {tpower} {vcm_ref + 0.1*fs_peak})
vinn inn_s 0 pwl(0 0 {tpower} {vcm_ref - 0.1*fs_peak})
rinp inp_s inp 1k
rinn inn_s inn 1k

* power-down until 10 us, rst released after the rising edge at which the controller releases it
* The controller holds rst for 11 periods after pd falls and drops it 6 ns after the 17th
* rising edge; the macro re-times it on the next falling edge, which opens the window.
.param trelease = {tclk/4 + 16*tclk + 10n}
.param tstop = {tclk/4 + 272*tclk + 20n}
vpd pd_s 0 pwl(0 0 {tpower} {vdd} 10u {vdd} 10.005u 0)
rpd pd_s pd 100
vrst rst_s 0 pwl(0 0 {tpower} {vdd} {trelease} {vdd} {trelease + 5n} 0)
rrst rst_s rst 100

xdut vdd vdd 0 inp inn vrefp vrefn vcm ibias clk pd rst bit modulator
cbit bit 0 10f

.tran 10n {tstop} 0 200n
.control
set num_threads=1
save v(bit) v(clk) v(xdut.rsti) v(xdut.latp) v(xdut.sump) v(xdut.sumn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
wrdata conversion.txt v(bit) v(clk) v(xdut.rsti) v(xdut.latp) v(xdut.sump) v(xdut.sumn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
