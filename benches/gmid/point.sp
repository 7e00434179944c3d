* gm/ID cross-check: one device at one bias point, measured directly.
* params.inc sets model-independent values: pol (+1 nmos, -1 pmos), vgs, vds, vsb (magnitudes, V);
* device.inc holds the instance x1 between d g s b. Prints ID, gm, the gate and drain capacitances
* from an AC run at 1 MHz, the model's intrinsic cgg, and the drain-current noise density from a .noise run at 1 MHz and 100 MHz.
.include corner.inc
.include params.inc
vd d dd 0
vdd dd 0 dc {pol*vds}
vg g 0 dc {pol*vgs} ac 1
vs s 0 0
vb b 0 {-pol*vsb}
* a noiseless current-to-voltage sense of the drain current, 1 V per A
hsense out 0 vd 1
.include device.inc
.control
op
let idv = abs(i(vd))
echo "point_id = $&idv"
* opcgg names the device's intrinsic cgg operating-point value; .spiceinit sets it
let cgi = $opcgg
echo "point_cgg_intrinsic = $&cgi"
ac lin 1 1meg 1meg
let cgg_ac = abs(imag(i(vg))) / (2 * pi * 1e6)
let gm_ac = abs(real(i(vd)))
echo "point_gm = $&gm_ac"
echo "point_cgg = $&cgg_ac"
noise v(out) vg lin 2 1meg 100meg
setplot noise1
let n1 = onoise_spectrum[0]^2
let n2 = onoise_spectrum[1]^2
echo "point_noise_1meg = $&n1"
echo "point_noise_100meg = $&n2"
.endc
.end
