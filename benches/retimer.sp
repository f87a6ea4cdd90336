Re-timer power-down behaviour
.include circuits/comparator.spice
.include circuits/retimer.spice
.include circuits/integrator1_rc.spice

* power-up: every source starts at zero and reaches its value at tpower, so the operating
* point is all zero (see the bench fixture). Solved at full supply, the re-timer's flop could
* start in a state that its clocks did not clear before the first check.
.param tpower = 0.4u

* supplies and references
vlogic vdd 0 pwl(0 0 {tpower} {vdd})
vanalog vdda 0 pwl(0 0 {tpower} {vdd})
vcm cm 0 pwl(0 0 {tpower} 0.6)
vrefp refp 0 pwl(0 0 {tpower} 0.76675)
vrefn refn 0 pwl(0 0 {tpower} 0.43325)

* clock and control pins through 100 ohm
* pd first rises with rst low in the high phase, then falls with rst still high; the second pulse ends with rst low.
vclk clksrc 0 pulse(0 {vdd} 0.5u 5n 5n 971.5625n 1.953125u)
rclk clksrc clk 100
vpd pdsrc 0 pwl(0 0 4.9u 0 4.905u {vdd} 14.0u {vdd} 14.005u 0 18.5u 0 18.505u {vdd} 20.5u {vdd} 20.505u 0)
rpd pdsrc pd 100
vrst rstsrc 0 pwl(0 0 6.0u 0 6.005u {vdd} 16.0u {vdd} 16.005u 0)
rrst rstsrc rst 100

* comparator held at a decision of 1
vinp srcp 0 pwl(0 0 {tpower} 0.61)
vinn srcn 0 pwl(0 0 {tpower} 0.59)
rinp srcp inp 10k
rinn srcn inn 10k

* re-timer on its own supply, with the blocks it drives
xret vdd 0 clk pd rst latp latn gclk bit rsti rstib pdi pdib selp selpb seln selnb retimer
xcmp vdda 0 gclk pdi inp inn latp latn comparator
xdac vdda 0 refp refn selp selpb seln selnb dacp dacn dac
xrdac 0 vdda 0 vdda cm cm dacp dacn cm cm cm cm integrator1_rc

* next-stage loads
clbit bit 0 20f
clrsti rsti 0 10f
clrstib rstib 0 10f
clpdi pdi 0 10f
clpdib pdib 0 10f

.control
set num_threads=1
save v(clk) v(pd) v(rst) v(rsti) v(bit) v(vdd) i(vlogic)
* Steps of at most 0.2 ns, 25 in each of the clock's 5 ns edges. With 1 ns steps the kit flop
* missed the falling edge after rst fell, at ff with 1.62 V and 70 C and at ss with 1.98 V and
* 0 C; with 0.5 ns steps the comparator decided 0 for its +20 mV at ff_hot on every strobe.
* 0.2 and 0.1 ns gave the same, right, decisions.
tran 1n 22u 0 0.2n
let high = 0.9*v(vdd)[length(v(vdd))-1]
let low = 0.1*v(vdd)[length(v(vdd))-1]
let half = 0.5*v(vdd)[length(v(vdd))-1]

* state before and just after pd rises in the high phase
meas tran rsti_run find v(rsti) at=4.85u
meas tran bit_run find v(bit) at=4.85u
meas tran rsti_pd find v(rsti) at=4.95u
meas tran bit_pd find v(bit) at=4.95u

* rsti held through pd, its release and the edge that still sees rst
meas tran rsti_hold min v(rsti) from=4.95u to=17.05u

* rsti falls at the first falling edge after rst falls
meas tran tclk_first when v(clk)=$&half fall=9
meas tran trsti_first when v(rsti)=$&half fall=1 td=4.95u

* second pulse, rst low, pd released in the high phase
meas tran rsti_pd2 find v(rsti) at=18.6u
meas tran bit_pd2 find v(bit) at=18.6u
meas tran rsti_hold2 min v(rsti) from=18.6u to=20.95u
meas tran tclk_second when v(clk)=$&half fall=11
meas tran trsti_second when v(rsti)=$&half fall=1 td=18.6u

* logic supply current with pd high over four periods
meas tran ipd avg i(vlogic) from=5.383u to=13.195u

let ok_force = (rsti_run lt low) and (bit_run gt high) and (rsti_pd gt high) and (bit_pd lt low)
let ok_hold = (rsti_hold gt high) and (rsti_hold2 gt high)
let lag_first = trsti_first - tclk_first
let lag_second = trsti_second - tclk_second
let ok_release = (lag_first gt 0) and (lag_first lt 5e-9) and (lag_second gt 0) and (lag_second lt 5e-9) and (rsti_pd2 gt high) and (bit_pd2 lt low)
let pd_force_ok = ok_force and ok_hold and ok_release
let ipd_logic_na = -ipd*1e9
print pd_force_ok ipd_logic_na
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
