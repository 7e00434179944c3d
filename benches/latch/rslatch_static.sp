* leesa_rslatch with EN low: supply current with C and D equalized, in the idle state and sensed
* x0 holds DOUT at 0 and x1 at 1; the worse of the two is printed.
.include corner.inc
.include params.inc
.include cells.inc
.csparam vdd_v={vdd}
.csparam cidle_v={cidle}
.csparam clow_v={clow}
vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
ven en 0 0
vc c 0 {ceq}
vd d 0 {ceq}
x0 c d en dout0 vdd0 0 leesa_rslatch
x1 c d en dout1 vdd1 0 leesa_rslatch
.nodeset v(x0.q)={vdd} v(x0.qb)=0 v(x1.q)=0 v(x1.qb)={vdd}
.control
* Each figure is printed before the next op, which opens a new plot
op
let equalized = max(-i(vdd0), -i(vdd1)) * 1e9
let held = v(dout1) - v(dout0)
echo "rslatch.static_eq_na = $&equalized"
echo "rslatch.static_held_v = $&held"
alter vc dc=$&cidle_v
alter vd dc=$&cidle_v
op
let idle = max(-i(vdd0), -i(vdd1)) * 1e9
echo "rslatch.static_idle_na = $&idle"
alter vc dc=$&vdd_v
alter vd dc=$&clow_v
op
let sensed = max(-i(vdd0), -i(vdd1)) * 1e9
echo "rslatch.static_sensed_na = $&sensed"
.endc
.end
