* leesa_rslatch: delay from EN rising to DOUT crossing VDD/2, C and D at their sensed levels
* DOUT is loaded with 0, then 1 is read (DOUT rises at 4.5 ns) and 0 again (DOUT falls at 8 ns).
.include corner.inc
.include params.inc
.include cells.inc
.csparam vdd_v={vdd}
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 2n {vdd} {2n+tedge} 0
+ 4.5n 0 {4.5n+tedge} {vdd} 5.5n {vdd} {5.5n+tedge} 0 8n 0 {8n+tedge} {vdd})
vc c 0 pwl(0 {ceq} 0.5n {ceq} {0.5n+tedge} {clow} 2.5n {clow} {2.5n+tedge} {ceq}
+ 3.5n {ceq} {3.5n+tedge} {vdd} 6n {vdd} {6n+tedge} {ceq} 7n {ceq} {7n+tedge} {clow})
vd d 0 pwl(0 {ceq} 0.5n {ceq} {0.5n+tedge} {vdd} 2.5n {vdd} {2.5n+tedge} {ceq}
+ 3.5n {ceq} {3.5n+tedge} {clow} 6n {clow} {6n+tedge} {ceq} 7n {ceq} {7n+tedge} {vdd})
xl c d en dout vdd 0 leesa_rslatch
cout dout 0 {cout}
.control
tran 2p 9.5n 0 10p
let half = vdd_v / 2

* DOUT's levels before each read, and after it
meas tran before_rise find v(dout) at=4.4n
meas tran after_rise find v(dout) at=5.4n
meas tran before_fall find v(dout) at=7.9n
meas tran after_fall find v(dout) at=9.4n
echo "rslatch.dout_before_rise_v = $&before_rise"
echo "rslatch.dout_after_rise_v = $&after_rise"
echo "rslatch.dout_before_fall_v = $&before_fall"
echo "rslatch.dout_after_fall_v = $&after_fall"

* Delays, -1 where DOUT never crosses
let rise = -1
let fall = -1
meas tran dmax max v(dout) from=4.5n to=5.5n
if dmax > half
  meas tran en_rise when v(en)=$&half rise=1 td=4.4n
  meas tran out_rise when v(dout)=$&half rise=1 td=4.4n
  let rise = (out_rise - en_rise) * 1e9
end
meas tran dmin min v(dout) from=8n to=9.5n
if dmin < half
  meas tran en_fall when v(en)=$&half rise=1 td=7.9n
  meas tran out_fall when v(dout)=$&half fall=1 td=7.9n
  let fall = (out_fall - en_fall) * 1e9
end
echo "rslatch.delay_rise_ns = $&rise"
echo "rslatch.delay_fall_ns = $&fall"
.endc
.end
