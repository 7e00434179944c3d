* leesa_scdc: supply current in the equalization state and in the idle state
* xs: ATD has set EQ, CLOCK high, C and D at their equalized level. xi: WE has reset EQ, CLOCK
* low, C and D at their idle level. Each is read over the last nanosecond.
.include corner.inc
.include params.inc
.include cells.inc
.csparam vdd_v={vdd}
vdds vdds 0 {vdd}
vddi vddi 0 {vdd}
vzero zero 0 0
vbl vbl 0 {vbl}
vatd atd 0 pwl(0 0 0.2n 0 {0.2n+tedge} {vdd} 0.5n {vdd} {0.5n+tedge} 0)
vwe we 0 pwl(0 0 0.2n 0 {0.2n+tedge} {vdd} 0.5n {vdd} {0.5n+tedge} 0)
vclk clock 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
vceq ceq 0 {ceq}
vcidle cidle 0 {cidle}
xs ceq ceq clock atd zero vbl scdss ens eqs vdds 0 leesa_scdc
xi cidle cidle zero zero we vbl scdsi eni eqi vddi 0 leesa_scdc
cqs eqs 0 {ceqload}
cqi eqi 0 {ceqload}
.control
tran 5p 10n 0 50p
meas tran is avg i(vdds) from=9n to=10n
meas tran ii avg i(vddi) from=9n to=10n
meas tran eq_s find v(eqs) at=10n
meas tran eq_i find v(eqi) at=10n
meas tran scds_s find v(scdss) at=10n
meas tran scds_i find v(scdsi) at=10n
let static_s = -is * 1e9
let static_i = -ii * 1e9
echo "scdc.static_eq_na = $&static_s"
echo "scdc.static_idle_na = $&static_i"
echo "scdc.static_eq_state_eq_v = $&eq_s"
echo "scdc.static_idle_state_eq_v = $&eq_i"
echo "scdc.static_eq_state_scds_v = $&scds_s"
echo "scdc.static_idle_state_scds_v = $&scds_i"
.endc
.end
