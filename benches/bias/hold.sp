* the column held in the equalization state for 40 us after a differential kick
.include corner.inc
.include params.inc
.include cells.inc
.include column.inc
ikick dl dlb pulse(0 1u 1u 1n 1n 100n 1)
.csparam tmax={tmax}
.control
save v(dl) v(dlb)
tran 10n 40u 0 $&tmax

* Swing of DL - DLB over the last 20 us, in mV
let difference = (v(dl) - v(dlb)) * 1e3
meas tran high max difference from=20u to=40u
meas tran low min difference from=20u to=40u
let swing = high - low
echo "hold.swing_mv = $&swing"
.endc
.end
