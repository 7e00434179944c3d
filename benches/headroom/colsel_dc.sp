* headroom: DC operating point of leesa_colsel with its bitline loads, the amplifier's NMOS inputs
* and a cell current drawn from BL; prints the conveyor's virtual short BL - BLB.
* params.inc sets vdd, icell, w_in, l_in, ng_in; colsel.inc holds the leesa_colsel subcircuit.
.include corner.inc
.include params.inc
.include colsel.inc
vdd vdd 0 {vdd}
vcsb csb 0 0
veq eq 0 {vdd}
xdut bl blb dl dlb csb eq a b vdd leesa_colsel
icell bl 0 {icell}
xinl dl dl 0 0 sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}
xinr dlb dlb 0 0 sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}
.control
op
let vbl = v(bl)
let vblb = v(blb)
let va = v(a)
let vb = v(b)
let vdl = v(dl)
let vdlb = v(dlb)
echo "dc_bl_v = $&vbl"
echo "dc_blb_v = $&vblb"
echo "dc_a_v = $&va"
echo "dc_b_v = $&vb"
echo "dc_dl_v = $&vdl"
echo "dc_dlb_v = $&vdlb"
let dv = 1000 * (v(bl) - v(blb))
let isup = -1e6 * i(vdd)
echo "dc_bl_blb_mv = $&dv"
echo "dc_supply_ua = $&isup"
.endc
.end
