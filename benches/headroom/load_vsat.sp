* headroom: least source-drain drop at which the bitline load still carries the read current
* params.inc sets vdd, ibias, w, l, ng; corner.inc sets the models and the temperature.
.include corner.inc
.include params.inc
.csparam vdd_v={vdd}
.csparam ibias_v={ibias}
vdd vdd 0 {vdd}
* the load is selected: gate (CSB) at 0 V, source and n-well at VDD
vsd vdd d 0
xload d 0 vdd vdd sg13_lv_pmos w={w} l={l} ng={ng}
.control
dc vsd 0 $&vdd_v 1m
let idev = -i(vsd)
meas dc vsat_v when idev=$&ibias_v cross=1
echo "load_vsat_v = $&vsat_v"
.endc
.end
