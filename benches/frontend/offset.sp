* front end: offset referred to the bitline current, by bisection of the decision
* Access 0 draws icell from BLB. In access 1 a differential current idiff (positive from BL)
* steps in at the word-line rise; the decision is the sign of C - D 0.1 ns before EQ falls.
* Bisection over +-range uA in `steps` halvings. flips = 0 if both ends decide alike, and then
* offset_ua is 0 and means nothing.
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
icr blb 0 pulse(0 {icell} 0.2n {tedge} {tedge} {tcyc/2-0.2n-tedge} {2*tcyc})
vamp amp 0 dc 0
vstep step 0 pulse(0 1 {tcyc+0.2n} {tedge} {tedge} {tcyc/2-0.2n-tedge} {2*tcyc})
bdl bl 0 i = 1e-6 * max(v(amp), 0) * v(step)
bdr blb 0 i = 1e-6 * max(-v(amp), 0) * v(step)
.control
* Bisection state lives in control variables, which every plot sees; a vector made by let
* belongs to the plot of the last tran and would be lost or shadowed.
let tdecide = tcyc_v + 0.2n + tclk_v + 31.25p + 2.4n
let tstop = tdecide + 0.1n
let bound = range_v
set lo = "-$&bound"
set hi = "$&bound"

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
