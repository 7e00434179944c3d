* headroom: source-gate drop at 1 uA of the PMOS series device of the detector that reads C and D
* params.inc sets vdd, iread, w, l, ng.
.include corner.inc
.include params.inc
vdd vdd 0 {vdd}
iread g 0 {iread}
xrd g g vdd vdd sg13_lv_pmos w={w} l={l} ng={ng}
.control
op
let vsg = v(vdd) - v(g)
echo "reader_vsg_v = $&vsg"
.endc
.end
