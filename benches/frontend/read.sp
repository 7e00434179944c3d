* front end: four reads, the first three of alternating value and the last a repeat of the third
.include corner.inc
.include params.inc
.include cells.inc
.include form.inc
.include timing.inc
.csparam vdd_v={vdd}
.csparam tcyc_v={tcyc}
.csparam tclk_v={tclk}
.csparam icell_v={icell}
* share_sign and decide_sign give the form's sense for a read that draws from BL
.csparam share_sign_v={share_sign}
.csparam decide_sign_v={decide_sign}

* Cell currents from the word-line rise to its fall: reads 0, 2 and 3 from BLB, read 1 from BL
icl bl 0 pulse(0 {icell} {tcyc+0.2n} {tedge} {tedge} {tcyc/2-0.2n-tedge} {10*tcyc})
icr blb 0 pulse(0 {icell} 0.2n {tedge} {tedge} {tcyc/2-0.2n-tedge} {2*tcyc})
icr3 blb 0 pulse(0 {icell} {3*tcyc+0.2n} {tedge} {tedge} {tcyc/2-0.2n-tedge} {10*tcyc})
.control
* left and right (the decision branch's two devices), m3 and m4 are ids probes set in .spiceinit
save all $left $right $m3 $m4
let tstop = 4 * tcyc_v
tran 5p $&tstop 0 20p
let half = vdd_v / 2
let cd = v(c) - v(d)
let acd = abs(cd)
let pq = v(p) - v(q)
let branch = $left - $right
let line = $m3 - $m4
let abs_ab = abs(v(a) - v(b))

* Reads 1 and 2, each after a read of the opposite value
* Shares of the current difference at the decision nodes and the data lines, at the CLOCK fall
* and 0.3 ns later, and |V(A) - V(B)| of the conveyor as EQ rises at the read's start
* The delay runs to |V(C) - V(D)| = VDD/2, and is -1 if that is never reached before EQ falls.
foreach k 1 2
  let t0 = $k * tcyc_v
  let sense = share_sign_v * (3 - 2 * $k)
  let tstart = t0 + 0.15n
  let tfall = t0 + 0.2n + tclk_v + 31.25p
  let tlate = tfall + 0.3n
  let tdecide = tfall + 2.4n
  meas tran b0 find branch at=$&tstart
  meas tran b1 find branch at=$&tfall
  meas tran b2 find branch at=$&tlate
  meas tran l0 find line at=$&tstart
  meas tran l1 find line at=$&tfall
  meas tran l2 find line at=$&tlate
  let tstart_eq = t0 + 0.01n + 31.25p
  meas tran ab0 find abs_ab at=$&tstart_eq
  meas tran cdf find cd at=$&tfall
  meas tran pqf find pq at=$&tfall
  meas tran amax max acd from=$&tfall to=$&tdecide
  let share_fall = sense * (b1 - b0) / icell_v
  let share_late = sense * (b2 - b0) / icell_v
  let line_fall = -(3 - 2 * $k) * (l1 - l0) / icell_v
  let line_late = -(3 - 2 * $k) * (l2 - l0) / icell_v
  let delay = -1
  if amax > half
    meas tran tsep when acd=$&half rise=1 td=$&tfall
    let delay = (tsep - tfall) * 1e9
  end
  echo "read{$k}.share_fall = $&share_fall"
  echo "read{$k}.share_late = $&share_late"
  echo "read{$k}.line_share_fall = $&line_fall"
  echo "read{$k}.line_share_late = $&line_late"
  echo "read{$k}.cd_fall_v = $&cdf"
  echo "read{$k}.pq_fall_v = $&pqf"
  echo "read{$k}.delay_ns = $&delay"
  let ab_mv = 1e3 * ab0
  echo "read{$k}.ab_mv = $&ab_mv"
end

* C - D of reads 1 to 3 0.1 ns before EQ falls, in the sense of the right decision
foreach k 1 2 3
  let want = decide_sign_v
  if $k > 1
    let want = -decide_sign_v
  end
  let tdecide = $k * tcyc_v + 0.2n + tclk_v + 31.25p + 2.4n
  meas tran cdd find cd at=$&tdecide
  let right_way = want * cdd
  echo "read{$k}.cd_decided_v = $&right_way"
end
.endc
.end
