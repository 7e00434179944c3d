* leesa_scdc: SCDS and EN while C and D sit equalized, and the detector's trip
* From 5 ns xa's C and xb's D fall slowly from the equalized level, the other output staying there.
.include corner.inc
.include params.inc
.include cells.inc
.include scdc_prologue.inc
.csparam tslope_v={tslope}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vlevel level 0 pwl(0 {cidle} 1.2n {cidle} {1.2n+tedge} {ceq} 5n {ceq} {5n+tslope} {clow-0.05})
veven even 0 pwl(0 {cidle} 1.2n {cidle} {1.2n+tedge} {ceq})
xa level even clock atd we vbl scdsa ena eqa vdda 0 leesa_scdc
xb even level clock atd we vbl scdsb enb eqb vddb 0 leesa_scdc
xla level even ena douta vdda 0 leesa_rslatch
xlb even level enb doutb vddb 0 leesa_rslatch
cqa eqa 0 {ceqload}
cqb eqb 0 {ceqload}
.control
let tstop = 5n + tslope_v
tran 5p $&tstop 0 50p
let half = vdd_v / 2

* Staying put: SCDS high and EN low from EQ's rise to the ramp's start, CLOCK low and high
meas tran scds_a min v(scdsa) from=1n to=5n
meas tran scds_b min v(scdsb) from=1n to=5n
meas tran en_a max v(ena) from=1n to=5n
meas tran en_b max v(enb) from=1n to=5n
meas tran eq_a min v(eqa) from=1n to=5n
meas tran eq_b min v(eqb) from=1n to=5n
echo "scdc.stay_scds_a_v = $&scds_a"
echo "scdc.stay_scds_b_v = $&scds_b"
echo "scdc.stay_en_a_v = $&en_a"
echo "scdc.stay_en_b_v = $&en_b"
echo "scdc.stay_eq_a_v = $&eq_a"
echo "scdc.stay_eq_b_v = $&eq_b"

* Trip: the falling output's level where SCDS crosses VDD/2; -1 where it never does
let trip_a = -1
let trip_b = -1
meas tran low_a min v(scdsa) from=5n
meas tran low_b min v(scdsb) from=5n
if low_a < half
  meas tran t_a when v(scdsa)=$&half fall=1 td=5n
  meas tran level_a find v(level) at=$&t_a
  let trip_a = level_a
end
if low_b < half
  meas tran t_b when v(scdsb)=$&half fall=1 td=5n
  meas tran level_b find v(level) at=$&t_b
  let trip_b = level_b
end
echo "scdc.trip_c_v = $&trip_a"
echo "scdc.trip_d_v = $&trip_b"
.endc
.end
