Comparator offset and decision time at the corner
.include circuits/comparator.spice
.include circuits/retimer.spice

.param tclk = 1.953125u
.param tstart = 1.5u

* supplies and references
vsupply vdd 0 {vdd}
vcm cm 0 0.6

* clock and control pins through 100 ohm, strobes at tstart + k tclk
vclk clksrc 0 pulse(0 {vdd} {tstart} 5n 5n 971.5625n {tclk})
rclk clksrc clk 100
vpd pd 0 0
vrst rst 0 0

* offset search, once after a forced 1 and once after a forced 0
* The decision moves the threshold of the next one by tens of uV at this source impedance, so
* every test strobe follows a strobe forced by a 10 mV preset. Strobes 0 to 39 alternate a
* preset of +10 mV with a test of servo1, strobes 40 to 79 a preset of -10 mV with a test of
* servo2; each test moves its servo against the decision by a step that shrinks from 1 mV by
* 0.7 a test. Windows change at the falling edges, half a period from each strobe.
.param twindow = {tstart - tclk/2}
.param tphase2 = {twindow + 40*tclk}
.param ttail = {twindow + 80*tclk}
vpre pre 0 pulse(0 10m {twindow} 5n 5n {tclk - 5n} {2*tclk})
vtest test 0 pulse(0 1 {twindow + tclk} 5n 5n {tclk - 5n} {2*tclk})
vph1 ph1 0 pwl(0 1 {tphase2} 1 {tphase2 + 5n} 0)
vph2 ph2 0 pwl(0 0 {tphase2} 0 {tphase2 + 5n} 1 {ttail} 1 {ttail + 5n} 0)
vtail tail 0 pwl(0 0 {ttail} 0 {ttail + 5n} 1)

* servos, moved for half a period after each test decision (twice the current)
* B-source lines take plain parameters only: ngspice misreads arithmetic in braces there.
.param ttests = {2*tclk}
.param tsearch2 = {tstart + 40*tclk}
vgate gate 0 pulse(0 1 {tstart + tclk + tclk/8} 5n 5n {tclk/2 - 5n} {2*tclk})
cservo1 servo1 0 1p
rservo1 servo1 0 1t
bservo1 servo1 0 i = 2 * 1p / {tclk} * 1m * exp(ln(0.7) * (time - {tstart}) / {ttests})
+ * (v(latp) - v(latn)) / {vdd} * v(gate) * v(ph1)
cservo2 servo2 0 1p
rservo2 servo2 0 1t
bservo2 servo2 0 i = 2 * 1p / {tclk} * 1m * exp(ln(0.7) * (time - {tsearch2}) / {ttests})
+ * (v(latp) - v(latn)) / {vdd} * v(gate) * v(ph2)

* then -100, +100 and -100 uV about the middle of both thresholds, at strobes 80, 81 and 82
vover over 0 pwl(0 -100u {ttail + tclk} -100u {ttail + tclk + 5n} 100u {ttail + 2*tclk} 100u {ttail + 2*tclk + 5n} -100u)

* input through the summer's own source impedance (1 Mohm with 2.5 pF across)
bdiff diff 0 v = (v(ph1) - v(ph2)) * v(pre) + v(test) * (v(ph1) * v(servo1) + v(ph2) * v(servo2))
+ + v(tail) * ((v(servo1) + v(servo2)) / 2 + v(over))
bsrcp srcp 0 v = 0.6 + 0.5 * v(diff)
bsrcn srcn 0 v = 0.6 - 0.5 * v(diff)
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
save v(clk) v(latp) v(latn) v(servo1) v(servo2) v(vdd)
tran 0.2n 163u 0 10n
let half = v(vdd)[0] / 2

* thresholds after a 1 and after a 0, read before the last window of each search, and the
* change over its last four tests
let tend1 = 1.5u + 39.75 * 1.953125u
let tend2 = 1.5u + 79.75 * 1.953125u
let tlast1 = tend1 - 8 * 1.953125u
let tlast2 = tend2 - 8 * 1.953125u
meas tran threshold1 find v(servo1) at=$&tend1
meas tran threshold0 find v(servo2) at=$&tend2
meas tran earlier1 find v(servo1) at=$&tlast1
meas tran earlier0 find v(servo2) at=$&tlast2
let cmp_offset = (threshold1 + threshold0) / 2
let cmp_memory = threshold1 - threshold0
let servo_spread = max(abs(threshold1 - earlier1), abs(threshold0 - earlier0))
echo "cmp_offset = $&cmp_offset"
echo "cmp_memory = $&cmp_memory"
echo "servo_spread = $&servo_spread"

* decision time from the clock pin, +100 uV at strobe 81 and -100 uV at strobe 82 (from 0)
meas tran tstrobe_pos when v(clk)=$&half rise=82
meas tran tstrobe_neg when v(clk)=$&half rise=83
meas tran tpos when v(latp)=$&half rise=1 td=$&tstrobe_pos
meas tran tneg when v(latn)=$&half rise=1 td=$&tstrobe_neg
let delay_pos = tpos - tstrobe_pos
let delay_neg = tneg - tstrobe_neg
echo "delay_pos = $&delay_pos"
echo "delay_neg = $&delay_neg"
.endc
.end
