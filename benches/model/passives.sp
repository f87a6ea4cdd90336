Loop passives and summer weights at the corner
.include circuits/integrator2_core.spice
.include circuits/integrator1_rc.spice
.include circuits/integrator2_rc.spice
.include circuits/integrator.spice
.include circuits/comparator.spice

* supply and references
vsupply vdd 0 {vdd}
vcm vcm 0 0.6
vrst rst 0 0
vrstb rstb 0 {vdd}
vgclk gclk 0 0
vpd pd 0 0

* R1 and R2: input driven, virtual grounds held by sources that read the current
vr1in r1in 0 dc 0.6 ac 1
vr1g r1gp 0 0.6
xr1 0 vdd rst rstb r1in vcm vcm vcm r1gp vcm vcm vcm integrator1_rc
vr2in r2in 0 dc 0.6 ac 1
vr2g r2gp 0 0.6
xr2 0 vdd rst rstb r2in vcm r2gp vcm vcm vcm integrator2_rc

* C1 and C2: output driven, virtual grounds held
vc1out c1on 0 dc 0.6 ac 1
vc1g c1gp 0 0.6
xc1 0 vdd rst rstb vcm vcm vcm vcm c1gp vcm vcm c1on integrator1_rc
vc2out c2on 0 dc 0.6 ac 1
vc2g c2gp 0 0.6
xc2 0 vdd rst rstb vcm vcm c2gp vcm vcm c2on integrator2_rc

* Rdac: DAC node driven, the virtual ground it crosses into held
vrdref rdref 0 dc 0.6 ac 1
vrdg rdgn 0 0.6
xrdac 0 vdd rst rstb vcm vcm rdref vcm vcm rdgn vcm vcm integrator1_rc

* summer weights, one port pair driven a time, the comparator as load
vw1p w1p 0 dc 0.6 ac 0.5
vw1n w1n 0 dc 0.6 ac -0.5
xsw1 0 w1p w1n vcm vcm vcm vcm s1p s1n summer
xcw1 vdd 0 gclk pd s1p s1n l1p l1n comparator
xsw2 0 vcm vcm w1p w1n vcm vcm s2p s2n summer
xcw2 vdd 0 gclk pd s2p s2n l2p l2n comparator
xsw0 0 vcm vcm vcm vcm w1p w1n s0p s0n summer
xcw0 vdd 0 gclk pd s0p s0n l0p l0n comparator

* summer branch conductances, sum nodes held, x1 driven then x2 then the direct path
vb1p b1p 0 dc 0.6 ac 1
vb1s b1s 0 0.6
vb1x b1x 0 0.6
xsb1 0 b1p vcm vcm b1x vcm vcm b1s vcm summer
vb2s b2s 0 0.6
xsb2 0 vcm vcm b1p vcm vcm vcm b2s vcm summer
vb0s b0s 0 0.6
xsb0 0 vcm vcm vcm vcm b1p vcm b0s vcm summer

* sum node impedance for its time constant, every port at vcm
izp 0 zp dc 0 ac 0.5
izn 0 zn dc 0 ac -0.5
xsz 0 vcm vcm vcm vcm vcm vcm zp zn summer
xcz vdd 0 gclk pd zp zn lzp lzn comparator

.control
set num_threads=1
op

* resistors and capacitors at 100 Hz, one side
ac lin 1 100 100
let w = 2 * pi * 100
let r1 = 1 / real(i(vr1g))
let r2 = 1 / real(i(vr2g))
let rdac = 1 / real(i(vrdg))
let c1 = imag(i(vc1g)) / w
let c2 = imag(i(vc2g)) / w
echo "r1 = $&r1"
echo "r2 = $&r2"
echo "rdac = $&rdac"
echo "c1 = $&c1"
echo "c2 = $&c2"

* summer weights, sum over the driving difference
let d1 = real(v(s1p) - v(s1n))
let d2 = real(v(s2p) - v(s2n))
let d0 = real(v(s0p) - v(s0n))
echo "d1 = $&d1"
echo "d2 = $&d2"
echo "d0 = $&d0"

* branch resistances, for the body noise that the kit's res_xhigh_po model leaves out
let rf1 = 1 / real(i(vb1s))
let rx = 1 / real(i(vb1x))
let rf2 = 1 / real(i(vb2s))
let r0 = 1 / real(i(vb0s))
echo "rf1 = $&rf1"
echo "rf2 = $&rf2"
echo "r0 = $&r0"
echo "rx = $&rx"

* sum node settling from its impedance's corner
ac dec 50 1k 100meg
let zmag = mag(v(zp) - v(zn))
let zcorner = zmag[0] / sqrt(2)
meas ac fsum when zmag=zcorner fall=1
let tau_sum = 1 / (2 * pi * fsum)
echo "tau_sum = $&tau_sum"
.endc
.end
