* headroom: DC operating point of leesa_colsel driving leesa_csa in the amplifier's equalization
* state (CLOCK high, column selected, conveyor equalizer off), a cell current drawn from BL.
* Prints the conveyor's virtual short BL - BLB and the equalized level of C and D.
* params.inc sets vdd and icell; cells.inc holds the leesa_colsel and leesa_csa subcircuits.
.include corner.inc
.include params.inc
.include cells.inc
* separate sources so that each cell's supply current is printed
vddc vddc 0 {vdd}
vdd vdd 0 {vdd}
vcsb csb 0 0
veq eq 0 {vdd}
vclk clock 0 {vdd}
xcs bl blb dl dlb csb eq a b vddc 0 leesa_colsel
xsa dl dlb c d clock vdd 0 leesa_csa
icell bl 0 {icell}
.control
op
let vbl = v(bl)
let vblb = v(blb)
let va = v(a)
let vb = v(b)
let vdl = v(dl)
let vdlb = v(dlb)
let vc = v(c)
let vd = v(d)
let dv = 1000 * (v(bl) - v(blb))
let icol = -1e6 * i(vddc)
let icsa = -1e6 * i(vdd)
echo "dc_bl_v = $&vbl"
echo "dc_blb_v = $&vblb"
echo "dc_a_v = $&va"
echo "dc_b_v = $&vb"
echo "dc_dl_v = $&vdl"
echo "dc_dlb_v = $&vdlb"
echo "dc_c_v = $&vc"
echo "dc_d_v = $&vd"
echo "dc_bl_blb_mv = $&dv"
echo "dc_colsel_ua = $&icol"
echo "dc_csa_ua = $&icsa"
.endc
.end
