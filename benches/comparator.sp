Comparator decision time at 100 uV
.include circuits/comparator.spice
.include circuits/retimer.spice

* supplies and references
vsupply vdd 0 {vdd}
vcm cm 0 0.6

* clock and control pins through 100 ohm
vclk clksrc 0 pulse(0 {vdd} 0.5u 5n 5n 971.5625n 1.953125u)
rclk clksrc clk 100
vpd pd 0 0
vrst rst 0 0

* input steps -100, +100, -100 uV, changed in the clock low phase
* The source impedance is the summer's own (1 Mohm with 2.5 pF across), so kickback lands as it will in the loop.
vdiff diff 0 pwl(0 -50u 1.2u -50u 1.205u 50u 3.2u 50u 3.205u -50u)
ediffp srcp cm diff 0 1
ediffn srcn cm diff 0 -1
rsrcp srcp inp 1meg
csrcp srcp inp 2.5p
rsrcn srcn inn 1meg
csrcn srcn inn 2.5p

* device under test, clocked through the re-timer
xret vdd 0 clk pd rst latp latn gclk bit rsti rstib pdi pdib selp selpb seln selnb retimer
xcmp vdd 0 gclk pdi inp inn latp latn comparator

* next-stage loads of the re-timer
clselp selp 0 10f
clselpb selpb 0 10f
clseln seln 0 10f
clselnb selnb 0 10f
clbit bit 0 20f
clrsti rsti 0 10f
clrstib rstib 0 10f

.control
set num_threads=1
option reltol=1e-4
tran 0.1n 5.2u
let half = v(vdd)[0]/2

* strobe times at gclk
meas tran tstrobe1 when v(gclk)=$&half rise=2
meas tran tstrobe2 when v(gclk)=$&half rise=3

* decision edges
meas tran tpos when v(latp)=$&half rise=1 td=2.3u
meas tran tneg when v(latn)=$&half rise=1 td=4.3u
meas tran vpos find v(latp) at=3.3u
meas tran vneg find v(latn) at=5.1u

let delay_pos = (tpos - tstrobe1)*1e9
let delay_neg = (tneg - tstrobe2)*1e9
let delay_ns = delay_pos
if delay_neg gt delay_pos
  let delay_ns = delay_neg
end
let decision_pos = vpos gt half
let decision_neg = vneg gt half
print delay_pos delay_neg
print delay_ns decision_pos decision_neg
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
