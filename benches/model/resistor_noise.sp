Thermal noise of the kit's poly resistors in ngspice
* Each resistor is open at one end, where .noise reads its noise voltage; its resistance is
* read from a DC current.

* res_high_po, one segment of R1
vhigh high 0 dc 0.6 ac 1
xhigh high highend 0 sky130_fd_pr__res_high_po w=0.35 l=200
vhighend highend 0 0.59
* res_xhigh_po, as Rf1 in the summer
vxhigh xhigh 0 dc 0.6 ac 1
xxhigh xhigh xhighend 0 sky130_fd_pr__res_xhigh_po w=0.35 l=288.67
vxhighend xhighend 0 0.59
* open-ended copies for the noise
xhighopen high highopen 0 sky130_fd_pr__res_high_po w=0.35 l=200
ihighopen highopen 0 0
xxhighopen xhigh xhighopen 0 sky130_fd_pr__res_xhigh_po w=0.35 l=288.67
ixhighopen xhighopen 0 0

.control
set num_threads=1
op
let r_high = 0.01 / i(vhighend)
let r_xhigh = 0.01 / i(vxhighend)
echo "r_high = $&r_high"
echo "r_xhigh = $&r_xhigh"
noise v(highopen) vhigh lin 2 1k 2k
let vn_high = noise1.onoise_spectrum[0]
echo "vn_high = $&vn_high"
noise v(xhighopen) vxhigh lin 2 1k 2k
let vn_xhigh = noise3.onoise_spectrum[0]
echo "vn_xhigh = $&vn_xhigh"
.endc
.end
