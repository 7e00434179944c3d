* leesa_rslatch: DOUT held through an equalization period, for each value
* After a read C and D return to their idle level over teq, and EN falls halfway through, as it
* does when the detector sees the lower output come back. Then comes a CLOCK-high equalization
* at the level ceq, and the idle level again.
.include corner.inc
.include params.inc
.include cells.inc
.csparam vdd_v={vdd}
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 {0.5n+tedge} {vdd} {2n+teq/2} {vdd} {2n+teq/2+tedge} 0
+ 8.5n 0 {8.5n+tedge} {vdd} {10n+teq/2} {vdd} {10n+teq/2+tedge} 0)
vc c 0 pwl(0 {vdd} 2n {vdd} {2n+teq} {cidle} 4n {cidle} {4n+tedge} {ceq} 6n {ceq} {6n+tedge} {cidle}
+ 8n {cidle} {8n+tedge} {clow} 10n {clow} {10n+teq} {cidle} 12n {cidle} {12n+tedge} {ceq}
+ 14n {ceq} {14n+tedge} {cidle})
vd d 0 pwl(0 {clow} 2n {clow} {2n+teq} {cidle} 4n {cidle} {4n+tedge} {ceq} 6n {ceq} {6n+tedge} {cidle}
+ 8n {cidle} {8n+tedge} {vdd} 10n {vdd} {10n+teq} {cidle} 12n {cidle} {12n+tedge} {ceq}
+ 14n {ceq} {14n+tedge} {cidle})
xl c d en dout vdd 0 leesa_rslatch
cout dout 0 {cout}
.control
tran 2p 16n 0 10p

* DOUT is 1 from 1.5 ns and 0 from 9.5 ns; the droop is the furthest it moves from that rail
meas tran low1 min v(dout) from=1.5n to=8n
meas tran high0 max v(dout) from=9.5n to=16n
let droop1 = (vdd_v - low1) * 1e3
let droop0 = high0 * 1e3
meas tran end1 find v(dout) at=8n
meas tran end0 find v(dout) at=16n
echo "rslatch.hold_droop1_mv = $&droop1"
echo "rslatch.hold_droop0_mv = $&droop0"
echo "rslatch.hold_end1_v = $&end1"
echo "rslatch.hold_end0_v = $&end0"
.endc
.end
