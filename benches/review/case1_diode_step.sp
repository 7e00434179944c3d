* case 1: share of a cell-current step on a loaded data line that reaches the amplifier's input diode
.include corner.inc
.include params.inc
vdd vdd 0 {vdd}
ibias vdd dl {ibias}
istep vdd dl pwl(0 0 1n 0 1.05n {istep})
cdl dl 0 {cdl}
vm dl dd 0
xin dd dd 0 0 sg13_lv_nmos w={w} l={l} ng={ng}
.csparam istep_v={istep}
.control
tran 10p 12n
meas tran i0 find i(vm) at=0.99n
meas tran i1 find i(vm) at=2.05n
meas tran i10 find i(vm) at=11.05n
let share1 = (i1 - i0) / istep_v
let share10 = (i10 - i0) / istep_v
echo "case1_share_1ns = $&share1"
echo "case1_share_10ns = $&share10"
.endc
.end
