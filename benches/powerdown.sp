Modulator power-down current, clock running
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

* analog and logic supplies, from zero at power-up (see the fixture)
vvdda vdda 0 pwl(0 0 {tpower} {vdd})
vvddd vddd 0 pwl(0 0 {tpower} {vdd})

* inputs at common mode, 1 kohm source per side
rinp vcm inp 1k
rinn vcm inn 1k

* power-down and reset held high
vpd pd_s 0 pwl(0 0 {tpower} {vdd})
rpd pd_s pd 100
vrst rst_s 0 pwl(0 0 {tpower} {vdd})
rrst rst_s rst 100

xdut vdda vddd 0 inp inn vrefp vrefn vcm ibias clk pd rst bit modulator
cbit bit 0 10f

* 20 periods to settle, 20 periods averaged
.tran 10n {40*tclk} 0 50n
.control
set num_threads=1
save i(vvdda) i(vvddd) i(vvrefp) i(vvrefn) i(vibsup) v(bit)
run
meas tran ianalog avg i(vvdda) from=39.0625u to=78.125u
meas tran ilogic avg i(vvddd) from=39.0625u to=78.125u
let analog_na = abs(ianalog) * 1e9
let logic_na = abs(ilogic) * 1e9
let total_na = analog_na + logic_na
echo "ipd_analog_na = $&analog_na"
echo "ipd_logic_na = $&logic_na"
echo "ipd_na = $&total_na"

* reference and bias pins in power-down
meas tran irefp avg i(vvrefp) from=39.0625u to=78.125u
meas tran irefn avg i(vvrefn) from=39.0625u to=78.125u
meas tran ibias_pd avg i(vibsup) from=39.0625u to=78.125u
let reference_na = (abs(irefp) + abs(irefn)) * 1e9
let ibias_na = abs(ibias_pd) * 1e9
echo "ipd_reference_na = $&reference_na"
echo "ipd_ibias_na = $&ibias_na"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
