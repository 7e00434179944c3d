* equalization current of the column and each cell's share
.include corner.inc
.include params.inc
.include cells.inc
.include column.inc
.control
op

* Supply currents in uA
let bias = -i(vbias) * 1e6
let col0 = -i(vcol0) * 1e6
let col1 = -i(vcol1) * 1e6
let col2 = -i(vcol2) * 1e6
let col3 = -i(vcol3) * 1e6
let amp = -i(vamp) * 1e6
let total = bias + col0 + col1 + col2 + col3 + amp
echo "eq.current_ua = $&total"
echo "eq.bias_ua = $&bias"
echo "eq.colsel0_ua = $&col0"
echo "eq.colsel1_ua = $&col1"
echo "eq.colsel2_ua = $&col2"
echo "eq.colsel3_ua = $&col3"
echo "eq.csa_ua = $&amp"

* Branch currents in uA
let reference = @n.xb.xmn1.nsg13_lv_nmos[ids] * 1e6
let load = @n.xc0.xmll.nsg13_lv_pmos[ids] * 1e6
let sink = @n.xsa.xmsl.nsg13_lv_nmos[ids] * 1e6
let small = @n.xsa.xmll.nsg13_lv_pmos[ids] * 1e6
let kick = @n.xb.xmsk.nsg13_lv_nmos[ids] * 1e6
let pull = @n.xb.xmsu1.nsg13_lv_pmos[ids] * 1e6
echo "eq.pull_ua = $&pull"
echo "eq.reference_ua = $&reference"
echo "eq.load_ua = $&load"
echo "eq.sink_ua = $&sink"
echo "eq.small_ua = $&small"
echo "eq.kick_ua = $&kick"

* Levels
echo "eq.dl_v = $&v(dl)"
echo "eq.dlb_v = $&v(dlb)"
echo "eq.vdl_v = $&v(vdl)"
echo "eq.vref_v = $&v(vref)"
echo "eq.vbp_v = $&v(vbp)"
echo "eq.vbn_v = $&v(vbn)"
echo "eq.vbl_v = $&v(vbl)"
echo "eq.a_v = $&v(a0)"
echo "eq.bl_v = $&v(bl0)"
echo "eq.c_v = $&v(c)"
echo "eq.x_v = $&v(xb.x)"

* Saturation of M3 and of the sink
let m3 = @n.xc0.xm3.nsg13_lv_pmos[vdss]
let sink_knee = @n.xsa.xmsl.nsg13_lv_nmos[vdss]
echo "eq.m3_vdss_v = $&m3"
echo "eq.sink_vdss_v = $&sink_knee"

* Hand-calculation inputs: MN1's gm, and the two triode devices as resistors
let gm = @n.xb.xmn1.nsg13_lv_nmos[gm] * 1e6
let resistor = 1 / @n.xb.xmr1.nsg13_lv_nmos[gds] + 1 / @n.xb.xmr2.nsg13_lv_nmos[gds]
echo "eq.core_gm_us = $&gm"
echo "eq.resistor_ohm = $&resistor"
.endc
.end
