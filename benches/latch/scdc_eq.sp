* leesa_scdc: EQ from a VDD ramp through a read, a read, a write and a read
* Accesses start at t0 = tramp + 2 ns, one every tcyc. C and D stand in for the amplifier: at their
* idle level between reads, equalized while CLOCK is high, and 0.3 ns after the CLOCK fall one rises
* to VDD and the other falls to the data-line level, until they return at t0 + 6 ns. Read 0 takes C
* high, read 1 D and read 3 C; access 2 is a write.
.include corner.inc
.include params.inc
.include cells.inc
.param t0={tramp+2n}
.param t1={t0+tcyc}
.param t2={t0+2*tcyc}
.param t3={t0+3*tcyc}
.csparam vdd_v={vdd}
.csparam t0_v={t0}
.csparam tcyc_v={tcyc}
.csparam tmax_v={tmax}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbl vbl 0 pwl(0 0 {tramp} {vbl})
vatd atd 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t0+0.3n} {vdd} {t0+0.3n+tedge} 0
+ {t1} 0 {t1+tedge} {vdd} {t1+0.3n} {vdd} {t1+0.3n+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+0.3n} {vdd} {t2+0.3n+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t3+0.3n} {vdd} {t3+0.3n+tedge} 0)
vclk clock 0 pwl(0 0 {t0+0.2n} 0 {t0+0.2n+tedge} {vdd} {t0+1.2n} {vdd} {t0+1.2n+tedge} 0
+ {t1+0.2n} 0 {t1+0.2n+tedge} {vdd} {t1+1.2n} {vdd} {t1+1.2n+tedge} 0
+ {t3+0.2n} 0 {t3+0.2n+tedge} {vdd} {t3+1.2n} {vdd} {t3+1.2n+tedge} 0)
vwe we 0 pwl(0 0 {t2+0.2n} 0 {t2+0.2n+tedge} {vdd} {t2+5n} {vdd} {t2+5n+tedge} 0)
vc c 0 pwl(0 0 {tramp} {cidle} {t0+0.2n} {cidle} {t0+0.2n+tedge} {ceq} {t0+1.5n} {ceq} {t0+1.8n} {vdd}
+ {t0+6n} {vdd} {t0+6.5n} {cidle}
+ {t1+0.2n} {cidle} {t1+0.2n+tedge} {ceq} {t1+1.5n} {ceq} {t1+1.8n} {clow} {t1+6n} {clow} {t1+6.5n} {cidle}
+ {t3+0.2n} {cidle} {t3+0.2n+tedge} {ceq} {t3+1.5n} {ceq} {t3+1.8n} {vdd} {t3+6n} {vdd} {t3+6.5n} {cidle})
vd d 0 pwl(0 0 {tramp} {cidle} {t0+0.2n} {cidle} {t0+0.2n+tedge} {ceq} {t0+1.5n} {ceq} {t0+1.8n} {clow}
+ {t0+6n} {clow} {t0+6.5n} {cidle}
+ {t1+0.2n} {cidle} {t1+0.2n+tedge} {ceq} {t1+1.5n} {ceq} {t1+1.8n} {vdd} {t1+6n} {vdd} {t1+6.5n} {cidle}
+ {t3+0.2n} {cidle} {t3+0.2n+tedge} {ceq} {t3+1.5n} {ceq} {t3+1.8n} {clow} {t3+6n} {clow} {t3+6.5n} {cidle})
xs c d clock atd we vbl scds en eqout vdd 0 leesa_scdc
xl c d en dout vdd 0 leesa_rslatch
cq eqout 0 {ceqload}
.control
let tstop = t0_v + 4 * tcyc_v
tran 5p $&tstop 0 $&tmax_v
let half = vdd_v / 2

* Power-up: EQ's highest level from the ramp to the first access
meas tran up_max max v(eqout) from=0 to=$&t0_v
meas tran first find v(eqout) at=$&t0_v
echo "scdc.eq_powerup_max_v = $&up_max"
echo "scdc.eq_first_v = $&first"

* Reads: EQ set by ATD, reset by the SCDS fall, low at the end of the cycle; -1 where an edge is missing
foreach k 0 1 3
  let tk = t0_v + $k * tcyc_v
  let tsense = tk + 1.2n
  let tend = tk + tcyc_v - 0.1n
  let set = -1
  let reset = -1
  meas tran hi max v(eqout) from=$&tk to=$&tsense
  if hi > half
    meas tran t_atd when v(atd)=$&half rise=1 td=$&tk
    meas tran t_set when v(eqout)=$&half rise=1 td=$&tk
    let set = (t_set - t_atd) * 1e9
  end
  meas tran lo min v(eqout) from=$&tsense to=$&tend
  meas tran scds_lo min v(scds) from=$&tsense to=$&tend
  let both = 0
  if lo < half
    if scds_lo < half
      let both = 1
    end
  end
  if both > 0
    meas tran t_scds when v(scds)=$&half fall=1 td=$&tsense
    meas tran t_reset when v(eqout)=$&half fall=1 td=$&tsense
    let reset = (t_reset - t_scds) * 1e9
  end
  meas tran eq_end find v(eqout) at=$&tend
  meas tran dout_end find v(dout) at=$&tend
  echo "scdc.read{$k}_set_ns = $&set"
  echo "scdc.read{$k}_reset_ns = $&reset"
  echo "scdc.read{$k}_eq_end_v = $&eq_end"
  echo "scdc.read{$k}_dout_v = $&dout_end"
end

* Write: EQ stays low once WE is high. ATD comes 0.2 ns before WE, so EQ rises for a moment at the
* start, which is printed apart.
let tw = t0_v + 2 * tcyc_v
let tw_we = tw + 0.5n
let tw_end = tw + tcyc_v
meas tran write_start max v(eqout) from=$&tw to=$&tw_we
meas tran write_max max v(eqout) from=$&tw_we to=$&tw_end
echo "scdc.write_eq_start_v = $&write_start"
echo "scdc.write_eq_max_v = $&write_max"
.endc
.end
