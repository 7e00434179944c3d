* headroom: gate-source drop of the amplifier's diode-connected NMOS input at the read current
* params.inc sets vdd, ibias, w, l, ng.
.include corner.inc
.include params.inc
vdd vdd 0 {vdd}
ibias vdd dl {ibias}
xin dl dl 0 0 sg13_lv_nmos w={w} l={l} ng={ng}
.control
op
let vgs = v(dl)
echo "input_vgs_v = $&vgs"
.endc
.end
