* headroom: source-gate drop of the conveyor's M1 at the read current
* At balance M1's gate (B) equals its drain (A), so M1 is measured as a diode.
* params.inc sets vdd, ibias, vsrc (M1's source: VDD less the load's drop), w, l, ng.
.include corner.inc
.include params.inc
vdd vdd 0 {vdd}
vs s 0 {vsrc}
ibias a 0 {ibias}
xm1 a a s vdd sg13_lv_pmos w={w} l={l} ng={ng}
.control
op
let vsg = v(s) - v(a)
echo "m1_vsg_v = $&vsg"
.endc
.end
