* front end: offset referred to the bitline current, by bisection of the decision
.include corner.inc
.include params.inc
.include cells.inc
.include form.inc
.include timing.inc
.csparam tcyc_v={tcyc}
.csparam tclk_v={tclk}
.csparam range_v={range}
.csparam steps_v={steps}
.csparam decide_sign_v={decide_sign}

* Access 0 reads from BLB
icr blb 0 pulse(0 {icell} 0.2n {tedge} {tedge} {tcyc/2-0.2n-tedge} {2*tcyc})

* Access 1 steps in a differential current of vamp uA, positive from BL, at the word-line rise
vamp amp 0 dc 0
vstep step 0 pulse(0 1 {tcyc+0.2n} {tedge} {tedge} {tcyc/2-0.2n-tedge} {2*tcyc})
bdl bl 0 i = 1e-6 * max(v(amp), 0) * v(step)
bdr blb 0 i = 1e-6 * max(-v(amp), 0) * v(step)
.control
* Decide on the sign of C - D 0.1 ns before EQ falls
let tdecide = tcyc_v + 0.2n + tclk_v + 31.25p + 2.4n
let tstop = tdecide + 0.1n
* Bisection state lives in control variables, which every plot sees; a vector made by let
* belongs to the plot of the last tran and would be lost or shadowed.
let bound = range_v
set lo = "-$&bound"
set hi = "$&bound"

* Both ends of the range
alter vamp dc = $lo
tran 5p $&tstop 0 20p
let cd = v(c) - v(d)
meas tran cd_end find cd at=$&tdecide
let side = decide_sign_v * cd_end
set side_lo = "$&side"

alter vamp dc = $hi
tran 5p $&tstop 0 20p
let cd = v(c) - v(d)
meas tran cd_end find cd at=$&tdecide
let side = decide_sign_v * cd_end
set side_hi = "$&side"

* Bisection over steps halvings
* When both ends decide alike, flips stays 0 and offset_ua is 0 and means nothing.
set flips = 0
set offset = 0
let apart = $side_lo * $side_hi
if apart < 0
  set flips = 1
  repeat $&steps_v
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alter vamp dc = $mid
    tran 5p $&tstop 0 20p
    let cd = v(c) - v(d)
    meas tran cd_end find cd at=$&tdecide
    let same = decide_sign_v * cd_end * $side_hi
    if same > 0
      set hi = "$mid"
    else
      set lo = "$mid"
    end
  end
  let offset = ($lo + $hi) / 2
  set offset = "$&offset"
end
echo "offset.flips = $flips"
echo "offset.offset_ua = $offset"
.endc
.end
