Modulator transient, -5 dBFS 1 kHz input
.include circuits/integrator_core.spice
.include circuits/integrator2_core.spice
.include circuits/integrator1_rc.spice
.include circuits/integrator2_rc.spice
.include circuits/integrator.spice
.include circuits/comparator.spice
.include circuits/retimer.spice
.include circuits/modulator.spice
.param clock_delay = 0
.include benches/fixture.spice

* record: settling, then 2048 clock periods sampled at the rising edges
.param nsettle = 16
.param nrecord = 2048
.param tfirst = {tclk/4 + 2.5n + nsettle*tclk}
.param tstop = {tfirst + (nrecord - 0.5)*tclk}

* supply, from zero at power-up (see the fixture)
vvdd vdd 0 pwl(0 0 {tpower} {vdd})

* -5 dBFS at 1 kHz (bin 4 of 2048), 1 kohm source per side
* The common mode comes up with the supply; the tone starts at zero phase.
.param ain = {fs_peak * 10**(-5/20) / 2}
vincm incm 0 pwl(0 0 {tpower} {vcm_ref})
vinp inp_s incm sin(0 {ain} 1k 0 0 0)
vinn inn_s incm sin(0 {ain} 1k 0 0 180)
rinp inp_s inp 1k
rinn inn_s inn 1k

* power-down low, reset for the first four periods
vpd pd_s 0 0
rpd pd_s pd 100
vrst rst_s 0 pwl(0 0 {tpower} {vdd} {4*tclk} {vdd} {4*tclk + 5n} 0)
rrst rst_s rst 100

xdut vdd vdd 0 inp inn vrefp vrefn vcm ibias clk pd rst bit modulator
cbit bit 0 10f

.tran {tclk} {tstop} {tfirst} 200n
.control
set num_threads=1
save v(bit) v(xdut.rsti) v(xdut.latp) v(clk) v(vdd) i(vvdd) i(vibsup) i(vvrefp) i(vvrefn) i(vvcm)
run

* power as vdd times supply, bias and absolute reference currents
let iref = abs(i(vvrefp)) + abs(i(vvrefn)) + abs(i(vvcm))
meas tran vsupply avg v(vdd)
meas tran isupply avg i(vvdd)
meas tran ibench avg i(vibsup)
meas tran ireference avg iref
let power = vsupply * (abs(isupply) + abs(ibench) + ireference) * 1e6
echo "power_uw = $&power"

* internal reset must stay low through the record
meas tran reset_peak max v(xdut.rsti)
echo "reset_peak_v = $&reset_peak"

* latch output and clock at every time point
set wr_singlescale
wrdata latch.txt v(xdut.latp) v(clk)

* bit decisions at the rising clock edges
linearize v(bit)
wrdata bits.txt v(bit)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
