* headroom: source-drain drop of the selected column switch M3 at the read current
* params.inc sets vdd, ibias, vsrc (M3's source, node A: VDD less the load and M1), w, l, ng.
.include corner.inc
.include params.inc
.csparam vsrc_v={vsrc}
.csparam ibias_v={ibias}
vdd vdd 0 {vdd}
vs s 0 {vsrc}
* selected: gate (CSB) at 0 V; its own n-well tied to its source A, as in leesa_colsel
vsd s d 0
xm3 d 0 s s sg13_lv_pmos w={w} l={l} ng={ng}
.control
dc vsd 0 $&vsrc_v 1m
let idev = -i(vsd)
meas dc vsd_v when idev=$&ibias_v cross=1
echo "m3_vsd_v = $&vsd_v"
.endc
.end
