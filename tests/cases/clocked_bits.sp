Clock and bit waveforms for the bitstream tests
* The bit changes 3 ns after each falling clock edge and carries the pattern
* 1101 0001 1100 1011, so that rising-edge samples 1 to 16 read it back.
* Writes clocked_bits.txt, the committed input of tests/test_bitstream.py (ngspice -b clocked_bits.sp).
vclk clk 0 pulse(0 1.8 1u 5n 5n 971.5625n 1.953125u)
vbit bit 0 pwl(0 0 1.9820625u 0 1.9870625u 1.8 5.8883125u 1.8 5.8933125u 0
+ 7.8414375u 0 7.8464375u 1.8 9.7945625u 1.8 9.7995625u 0 15.6539375u 0 15.6589375u 1.8
+ 21.5133125u 1.8 21.5183125u 0 25.4195625u 0 25.4245625u 1.8 27.3726875u 1.8 27.3776875u 0
+ 29.3258125u 0 29.3308125u 1.8)
rload bit 0 10k
.control
set num_threads=1
tran 100n 35u
set wr_vecnames
wrdata clocked_bits.txt v(clk) v(bit) i(vbit)
.endc
.end
