Incremental conversion of +0.2 FS from power-down, controller in d_cosim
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

* supply, from zero at power-up (see the fixture)
vvdd vdd 0 pwl(0 0 {tpower} {vdd})

* +0.2 FS until 540 us, then zero for the offset read-out, 1 kohm source per side
vinp inp_s 0 pwl(0 0 {tpower} {vcm_ref + 0.1*fs_peak} 540u {vcm_ref + 0.1*fs_peak} 540.005u {vcm_ref})
vinn inn_s 0 pwl(0 0 {tpower} {vcm_ref - 0.1*fs_peak} 540u {vcm_ref - 0.1*fs_peak} 540.005u {vcm_ref})
rinp inp_s inp 1k
rinn inn_s inn 1k

* power-down until 10 us; one conversion requested as pd falls
vpd pd_s 0 pwl(0 0 {tpower} {vdd} 10u {vdd} 10.005u 0)
rpd pd_s pd 100
vreset reset_s 0 pwl(0 0 0.5u 0 0.505u {vdd})
rreset reset_s reset_pin 100
vconvert convert_s 0 pwl(0 0 10u 0 10.005u {vdd} 100u {vdd} 100.005u 0)
rconvert convert_s convert_pin 100

xdut vdd vdd 0 inp inn vrefp vrefn vcm ibias clk pd rst bit modulator

* controller input buffers
xbclk clk 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__buf_1
xbpd pd 0 0 vdd vdd pd_buffered sky130_fd_sc_hd__buf_1
xbreset reset_pin 0 0 vdd vdd reset_buffered sky130_fd_sc_hd__buf_1
xbconvert convert_pin 0 0 vdd vdd convert_buffered sky130_fd_sc_hd__buf_1
xbbit bit 0 0 vdd vdd bit_buffered sky130_fd_sc_hd__buf_1

* controller
ainputs [clk_buffered reset_buffered pd_buffered convert_buffered bit_buffered]
+ [clk_d reset_n_d pd_d convert_d bit_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
acontroller [clk_d reset_n_d pd_d convert_d bit_d]
+ [rst_d valid_d r17_d r16_d r15_d r14_d r13_d r12_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+ controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/incremental_controller.vvp"]

* rst reaches the macro through a kit buffer; the result is read at the bridges
aoutputs [rst_d valid_d r17_d r16_d r15_d r14_d r13_d r12_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+ [rst_bridge valid r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
xbrst rst_bridge 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1

* wire loads (estimates)
cclk clk_buffered 0 5f
cbit bit 0 10f
crst rst 0 5f

* step check of the bit decisions: with step_check = 1 the solver runs at reltol = 1e-4 and
* this source's corners force steps of 0.2 ns from 1 to 10 ns after each rising clock edge
* starts, through every decision. With step_check = 0 its corners start after the run ends.
.param step_check = 0
.options reltol={1e-3 - 0.9e-3 * step_check}
vgrid grid 0 pwl(0 0 {tclk/4 + 1.0n} 0 {tclk/4 + 1.2n} 1m {tclk/4 + 1.4n} 0 {tclk/4 + 1.6n} 1m
+ {tclk/4 + 1.8n} 0 {tclk/4 + 2.0n} 1m {tclk/4 + 2.2n} 0 {tclk/4 + 2.4n} 1m {tclk/4 + 2.6n} 0
+ {tclk/4 + 2.8n} 1m {tclk/4 + 3.0n} 0 {tclk/4 + 3.2n} 1m {tclk/4 + 3.4n} 0 {tclk/4 + 3.6n} 1m
+ {tclk/4 + 3.8n} 0 {tclk/4 + 4.0n} 1m {tclk/4 + 4.2n} 0 {tclk/4 + 4.4n} 1m {tclk/4 + 4.6n} 0
+ {tclk/4 + 4.8n} 1m {tclk/4 + 5.0n} 0 {tclk/4 + 5.2n} 1m {tclk/4 + 5.4n} 0 {tclk/4 + 5.6n} 1m
+ {tclk/4 + 5.8n} 0 {tclk/4 + 6.0n} 1m {tclk/4 + 6.2n} 0 {tclk/4 + 6.4n} 1m {tclk/4 + 6.6n} 0
+ {tclk/4 + 6.8n} 1m {tclk/4 + 7.0n} 0 {tclk/4 + 7.2n} 1m {tclk/4 + 7.4n} 0 {tclk/4 + 7.6n} 1m
+ {tclk/4 + 7.8n} 0 {tclk/4 + 8.0n} 1m {tclk/4 + 8.2n} 0 {tclk/4 + 8.4n} 1m {tclk/4 + 8.6n} 0
+ {tclk/4 + 8.8n} 1m {tclk/4 + 9.0n} 0 {tclk/4 + 9.2n} 1m {tclk/4 + 9.4n} 0 {tclk/4 + 9.6n} 1m
+ {tclk/4 + 9.8n} 0 {tclk/4 + 10.0n} 1m {tclk} 0) r=0 td={1 - step_check}
rgrid grid 0 1k

.tran 10n 566u 0 200n
.control
set num_threads=1
* The bridges and the controller are XSPICE 'A' devices, for which ngspice lowers trtol from
* 7 to 1 for the whole circuit: seven times tighter truncation control on the analog part than
* in the tran bench, and 2.6 times its CPU time a period. Keep the default, as tran has it.
set xtrtol=7
save v(xdut.latp) v(clk) v(bit) rst valid r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 v(xdut.vg1p) v(xdut.vg1n)
run

* OTA1 offset: integrator 1 follows in reset, input at zero, DAC toggling
let vg_diff = v(xdut.vg1p) - v(xdut.vg1n)
meas tran offset avg vg_diff from=550u to=565.625u
let ota1_offset_mv = 1000 * offset
echo "ota1_offset_mv = $&ota1_offset_mv"

* latch output at every time point, the rest on the 10 ns grid
set wr_singlescale
wrdata latch.txt v(xdut.latp) v(clk)
linearize
wrdata result.txt v(valid) v(r17) v(r16) v(r15) v(r14) v(r13) v(r12) v(r11) v(r10) v(r9) v(r8) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0) v(rst) v(clk) v(bit)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
