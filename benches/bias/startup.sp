* start-up of the column's bias from a VDD ramp
.include corner.inc
.include params.inc
.include cells.inc
.include column.inc
.csparam tstep={tstep}
.csparam tstop={tstop}
.control
op
let settled = @n.xb.xmn1.nsg13_lv_nmos[ids] * 1e6
echo "startup.op_ua = $&settled"

* Ramp from every node at 0
save @n.xb.xmn1.nsg13_lv_nmos[ids] dl vdl
tran $&tstep $&tstop uic
let reference = @n.xb.xmn1.nsg13_lv_nmos[ids] * 1e6
let final = reference[length(reference) - 1]
echo "startup.final_ua = $&final"
let target = 0.9 * final
meas tran t90 when reference=target rise=1
let t90 = t90
echo "startup.t90_s = $&t90"
let dl_end = v(dl)[length(reference) - 1]
let vdl_end = v(vdl)[length(reference) - 1]
echo "startup.dl_v = $&dl_end"
echo "startup.vdl_v = $&vdl_end"
.endc
.end
