* detector trip by DC sweep: the two stacks, the pull-up with its switches on, and the SCDS inverter alone
.include corner.inc
.include params.inc
.csparam vdd_v={vdd}
.csparam ceq_v={ceq}
.csparam clow_v={clow}
vdd vdd 0 {vdd}
vbl vbl 0 {vbl}
vc c 0 {ceq}
vd d 0 {ceq}
xmpc pc 0 vdd vdd sg13_lv_pmos w={ow*1e-6} l={ol*1e-6} ng=1
xmpe pe 0 pc vdd sg13_lv_pmos w={ow*1e-6} l={ol*1e-6} ng=1
xmpi n vbl pe vdd sg13_lv_pmos w={pw*1e-6} l={pl*1e-6} ng={png}
xmda n c m 0 sg13_lv_nmos w={sw*1e-6} l={sl*1e-6} ng=1
xmdb m d 0 0 sg13_lv_nmos w={sw*1e-6} l={sl*1e-6} ng=1
xmdc n d m2 0 sg13_lv_nmos w={sw*1e-6} l={sl*1e-6} ng=1
xmdd m2 c 0 0 sg13_lv_nmos w={sw*1e-6} l={sl*1e-6} ng=1
xmsp scds n vdd vdd sg13_lv_pmos w={ipw*1e-6} l={ipl*1e-6} ng=1
xmsn scds n 0 0 sg13_lv_nmos w={inw*1e-6} l={inl*1e-6} ng=1
.control
let half = vdd_v / 2
dc vc $&ceq_v $&clow_v -0.5m
meas dc trip when v(scds)=$&half fall=1
echo "trip_dc.trip_c_v = $&trip"
.endc
.end
