* leesa_scdc: delay from one output leaving the equalized level to EN rising, and EQ's reset
* At 5 ns xa's C and xb's D step to the data-line level, the other output staying equalized.
* Each EN drives a leesa_rslatch, and each EQ the column's load.
.include corner.inc
.include params.inc
.include cells.inc
.include scdc_prologue.inc
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vstep step 0 pwl(0 {cidle} 1.2n {cidle} {1.2n+tedge} {ceq} 5n {ceq} {5n+tedge} {clow})
veven even 0 pwl(0 {cidle} 1.2n {cidle} {1.2n+tedge} {ceq})
xa step even clock atd we vbl scdsa ena eqa vdda 0 leesa_scdc
xb even step clock atd we vbl scdsb enb eqb vddb 0 leesa_scdc
xla step even ena douta vdda 0 leesa_rslatch
xlb even step enb doutb vddb 0 leesa_rslatch
cqa eqa 0 {ceqload}
cqb eqb 0 {ceqload}
.control
tran 2p 10n 0 10p
let half = vdd_v / 2
let left = ceq_v - 0.01
meas tran t_leave when v(step)=$&left fall=1 td=4.9n
foreach side a b
  let delay = -1
  let reset = -1
  meas tran en_max max v(en{$side}) from=5n to=10n
  meas tran eq_min min v(eq{$side}) from=5n to=10n
  if en_max > half
    meas tran t_en when v(en{$side})=$&half rise=1 td=4.9n
    let delay = (t_en - t_leave) * 1e9
  end
  if eq_min < half
    meas tran t_scds when v(scds{$side})=$&half fall=1 td=4.9n
    meas tran t_eq when v(eq{$side})=$&half fall=1 td=4.9n
    let reset = (t_eq - t_scds) * 1e9
  end
  echo "scdc.delay_{$side}_ns = $&delay"
  echo "scdc.eq_reset_{$side}_ns = $&reset"
end
.endc
.end
