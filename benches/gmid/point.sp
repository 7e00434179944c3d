* gm/ID cross-check of one device at one bias point
.include corner.inc
* pol (+1 nmos, -1 pmos), and vgs, vds and vsb as magnitudes in V
.include params.inc
vd d dd 0
vdd dd 0 dc {pol*vds}
vg g 0 dc {pol*vgs} ac 1
vs s 0 0
vb b 0 {-pol*vsb}
* The .noise run needs an output voltage, so the drain current is sensed at 1 V per A. The sense
* adds no noise of its own.
hsense out 0 vd 1
* Instance x1 between d g s b
.include device.inc
.control
* Operating point
op
let idv = abs(i(vd))
echo "point_id = $&idv"
* .spiceinit sets opcgg to the name of the device's intrinsic cgg vector.
let cgi = $opcgg
echo "point_cgg_intrinsic = $&cgi"
* gm and gate capacitance at 1 MHz
ac lin 1 1meg 1meg
let cgg_ac = abs(imag(i(vg))) / (2 * pi * 1e6)
let gm_ac = abs(real(i(vd)))
echo "point_gm = $&gm_ac"
echo "point_cgg = $&cgg_ac"
* Drain-current noise at 1 MHz and 100 MHz
noise v(out) vg lin 2 1meg 100meg
setplot noise1
let n1 = onoise_spectrum[0]^2
let n2 = onoise_spectrum[1]^2
echo "point_noise_1meg = $&n1"
echo "point_noise_100meg = $&n2"
.endc
.end
