* headroom: gate-source drop at 1 uA of the NMOS series device of the detector that reads C and D
.include corner.inc
.include params.inc
vdd vdd 0 {vdd}
iread vdd g {iread}
xrd g g 0 0 sg13_lv_nmos w={w} l={l} ng={ng}
.control
op
let vgs = v(g)
echo "reader_vgs_v = $&vgs"
.endc
.end
