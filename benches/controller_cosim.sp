Incremental controller in d_cosim

* clock, 512 kHz with 5 ns edges, first rising edge at 1 us
.param period=1.953125u
.param delay=1u
vclk clk_source 0 pulse(0 {vdd} {delay} 5n 5n {period/2-5n} {period})
rclk clk_source clk_pin 100

* power-down and power-on reset
* pd falls between rising edges 3 and 4, so rst must drop on edge 15
vpd pd_source 0 pwl(0 {vdd} {delay+3.3*period} {vdd} {delay+3.3*period+5n} 0)
rpd pd_source pd_pin 100
vreset reset_source 0 pwl(0 0 0.5u 0 {0.5u+5n} {vdd})
rreset reset_source reset_pin 100
vconvert convert_source 0 {vdd}
rconvert convert_source convert_pin 100

* stand-in for the modulator bit
* High for three of every five periods (mean +0.2 FS). It changes 3 ns after
* each falling edge, as the re-timer does, and a high run starts at falling
* edge 15, where the first window begins.
vbit bit_source 0 pulse(0 {vdd} {delay+period/2+3n} 5n 5n {3*period-5n} {5*period})
rbit bit_source bit_pin 100

* input buffers
xclk clk_pin 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__buf_1
xpd pd_pin 0 0 vdd vdd pd_buffered sky130_fd_sc_hd__buf_1
xreset reset_pin 0 0 vdd vdd reset_buffered sky130_fd_sc_hd__buf_1
xconvert convert_pin 0 0 vdd vdd convert_buffered sky130_fd_sc_hd__buf_1
xbit bit_pin 0 0 vdd vdd bit_buffered sky130_fd_sc_hd__buf_1
vsupply vdd 0 {vdd}

* controller
ainputs [clk_buffered reset_buffered pd_buffered convert_buffered bit_buffered]
+ [clk_d reset_n_d pd_d convert_d bit_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
acontroller [clk_d reset_n_d pd_d convert_d bit_d]
+ [rst_d valid_d r17_d r16_d r15_d r14_d r13_d r12_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+ controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/incremental_controller.vvp"]
aoutputs [rst_d valid_d r17_d r16_d r15_d r14_d r13_d r12_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+ [rst_bridge valid_bridge r17_bridge r16_bridge r15_bridge r14_bridge r13_bridge r12_bridge r11_bridge r10_bridge
+ r9_bridge r8_bridge r7_bridge r6_bridge r5_bridge r4_bridge r3_bridge r2_bridge r1_bridge r0_bridge] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* output drivers
xrst rst_bridge 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1
xvalid valid_bridge 0 0 vdd vdd valid sky130_fd_sc_hd__buf_1
xr17 r17_bridge 0 0 vdd vdd r17 sky130_fd_sc_hd__buf_1
xr16 r16_bridge 0 0 vdd vdd r16 sky130_fd_sc_hd__buf_1
xr15 r15_bridge 0 0 vdd vdd r15 sky130_fd_sc_hd__buf_1
xr14 r14_bridge 0 0 vdd vdd r14 sky130_fd_sc_hd__buf_1
xr13 r13_bridge 0 0 vdd vdd r13 sky130_fd_sc_hd__buf_1
xr12 r12_bridge 0 0 vdd vdd r12 sky130_fd_sc_hd__buf_1
xr11 r11_bridge 0 0 vdd vdd r11 sky130_fd_sc_hd__buf_1
xr10 r10_bridge 0 0 vdd vdd r10 sky130_fd_sc_hd__buf_1
xr9 r9_bridge 0 0 vdd vdd r9 sky130_fd_sc_hd__buf_1
xr8 r8_bridge 0 0 vdd vdd r8 sky130_fd_sc_hd__buf_1
xr7 r7_bridge 0 0 vdd vdd r7 sky130_fd_sc_hd__buf_1
xr6 r6_bridge 0 0 vdd vdd r6 sky130_fd_sc_hd__buf_1
xr5 r5_bridge 0 0 vdd vdd r5 sky130_fd_sc_hd__buf_1
xr4 r4_bridge 0 0 vdd vdd r4 sky130_fd_sc_hd__buf_1
xr3 r3_bridge 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_1
xr2 r2_bridge 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_1
xr1 r1_bridge 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_1
xr0 r0_bridge 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_1

* rst load, the re-timer input of the macro
xrst_load rst 0 0 vdd vdd rst_load_out sky130_fd_sc_hd__inv_1

* wire loads (estimates)
cclk clk_buffered 0 5f
cbit bit_buffered 0 3f
crst rst 0 5f
cvalid valid 0 3f
cr17 r17 0 3f
cr16 r16 0 3f
cr15 r15 0 3f
cr14 r14 0 3f
cr13 r13 0 3f
cr12 r12 0 3f
cr11 r11 0 3f
cr10 r10 0 3f
cr9 r9 0 3f
cr8 r8 0 3f
cr7 r7 0 3f
cr6 r6 0 3f
cr5 r5 0 3f
cr4 r4 0 3f
cr3 r3 0 3f
cr2 r2 0 3f
cr1 r1 0 3f
cr0 r0 0 3f

.control
set num_threads=1
* keep trtol at 7, which ngspice lowers to 1 for XSPICE 'A' devices (see the incremental bench)
set xtrtol=7
save clk_buffered bit_source rst valid r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
tran 10n 1.04m

* resample on a 10 ns grid so that levels can be read by index
linearize clk_buffered bit_source rst valid r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
let step = 1e-8

* timing constants, repeated here because .param does not reach .control
let period = 1.953125e-6
let first_edge = 1e-6 + 2.5e-9
let length = 256
let threshold = 0.5 * vecmax(v(clk_buffered))

* read the rst edges of both windows
meas tran rst_fall when v(rst)=threshold fall=1
meas tran rst_rise when v(rst)=threshold rise=1 td=$&rst_fall
meas tran rst_fall_2 when v(rst)=threshold fall=1 td=$&rst_rise
meas tran rst_rise_2 when v(rst)=threshold rise=1 td=$&rst_fall_2
let drop_edge = (rst_fall - first_edge) / period
let window_periods = (rst_rise - rst_fall) / period
let gap_periods = (rst_fall_2 - rst_rise) / period
let window_periods_2 = (rst_rise_2 - rst_fall_2) / period

* decode each result in the middle of its valid pulse
meas tran valid_rise when v(valid)=threshold rise=1
meas tran valid_rise_2 when v(valid)=threshold rise=2
let codes = vector(2)
let valid_times = vector(2)
let valid_times[0] = valid_rise
let valid_times[1] = valid_rise_2
let conversion = 0
while conversion lt 2
  let index = floor((valid_times[conversion] + period / 2) / step + 0.5)
  let code = 0
  let weight = 1
  foreach name r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16
    if v($name)[index] gt threshold
      let code = code + weight
    end
    let weight = 2 * weight
  end
  if v(r17)[index] gt threshold
    let code = code - weight
  end
  let codes[conversion] = code
  let conversion = conversion + 1
end

* weigh the source bits at the nominal sampling edges
* The first window is sampled on edges 16 to 271 and the second, after a
* reset of two periods, on edges 274 to 529.
let expected = vector(2)
let conversion = 0
while conversion lt 2
  let code = 0
  let k = 0
  while k lt length
    let index = floor((first_edge + (16 + 258 * conversion + k) * period) / step + 0.5)
    let pulse_weight = 2 * length - 2 * k - 1
    if v(bit_source)[index] gt threshold
      let code = code + pulse_weight
    else
      let code = code - pulse_weight
    end
    let k = k + 1
  end
  let expected[conversion] = code
  let conversion = conversion + 1
end
let result_code = codes[0]
let expected_code = expected[0]
let result_code_2 = codes[1]
let expected_code_2 = expected[1]

* judge codes and timing
let timing_ok = abs(drop_edge - 15) lt 0.05 & abs(window_periods - length) lt 0.05
let timing_ok = timing_ok & abs(gap_periods - 2) lt 0.05 & abs(window_periods_2 - length) lt 0.05
let controller_ok = timing_ok & result_code eq expected_code & result_code_2 eq expected_code_2
print drop_edge window_periods gap_periods window_periods_2
print result_code expected_code result_code_2 expected_code_2 controller_ok
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
