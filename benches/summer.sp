Summer direct-path step and DAC timing
.include circuits/comparator.spice
.include circuits/retimer.spice
.include circuits/integrator1_rc.spice

* power-up: every source starts at zero and reaches its value at tpower, so the operating
* point is all zero (see the bench fixture)
.param tpower = 0.4u

* supplies and references
vsupply vdd 0 pwl(0 0 {tpower} {vdd})
vcm cm 0 pwl(0 0 {tpower} 0.6)
vrefp refp 0 pwl(0 0 {tpower} 0.76675)
vrefn refn 0 pwl(0 0 {tpower} 0.43325)

* clock and control pins through 100 ohm
* The clock starts 19.5 us after pd falls, about seven time constants of the sum node, since
* power-down opens the DAC and its release steps the sum before the first DAC edge.
.param tclock = 22.5u
vclk clksrc 0 pulse(0 {vdd} {tclock} 5n 5n 971.5625n 1.953125u)
rclk clksrc clk 100
vpd pdsrc 0 pwl(0 0 {tpower} {vdd} 3.0u {vdd} 3.005u 0)
rpd pdsrc pd 100
vrst rst 0 0

* integrator outputs held by bench sources through 10 kohm
* x1 carries +0.15 V so the comparator keeps deciding 1 against the direct path, and bit makes a single step.
vx1p x1psrc 0 pwl(0 0 {tpower} 0.675)
vx1n x1nsrc 0 pwl(0 0 {tpower} 0.525)
rx1p x1psrc x1p 10k
rx1n x1nsrc x1n 10k
rx2p cm x2p 10k
rx2n cm x2n 10k
rvgp cm vgp 10k
rvgn cm vgn 10k

* loop blocks, wired as at the top level
xret vdd 0 clk pd rst latp latn gclk bit rsti rstib pdi pdib selp selpb seln selnb retimer
xdac vdd 0 refp refn selp selpb seln selnb dacp dacn dac
xrdac 0 vdd 0 vdd cm cm dacp dacn vgp vgn cm cm integrator1_rc
xsum 0 x1p x1n x2p x2n dacn dacp sump sumn summer
xcmp vdd 0 gclk pdi sump sumn latp latn comparator

* next-stage loads of the re-timer
clbit bit 0 20f
clrsti rsti 0 10f
clrstib rstib 0 10f
clpdi pdi 0 10f
clpdib pdib 0 10f

.control
set num_threads=1
option reltol=1e-4
save v(clk) v(gclk) v(sump) v(sumn) v(dacp) v(dacn) v(bit) v(vdd) v(x1p) v(x2p)
tran 1n 64u
let half = v(vdd)[length(v(vdd))-1]/2
let sum = v(sump) - v(sumn)

* DAC edge after the first strobe
meas tran tfall when v(clk)=$&half fall=1
meas tran tdac when v(dacp)=0.6 cross=1 td=22u
let dac_delay_ns = (tdac - tfall)*1e9

* step sampled at the next strobe and its final value
* Sample 3 ns ahead of each clock crossing, where the clock edge starts, because the strobe kicks the sum at once.
meas tran trise when v(clk)=$&half rise=2
meas tran trise_last when v(clk)=$&half rise=22
let tbefore = tfall - 3n
let tsample = trise - 3n
let tfinal = trise_last - 3n
meas tran sum_before find sum at=$&tbefore
meas tran sum_sample find sum at=$&tsample
meas tran sum_final find sum at=$&tfinal
let step_ratio = (sum_sample - sum_before)/(sum_final - sum_before)
print dac_delay_ns step_ratio
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
