* the start of an access, shared by the detector's benches
* WE resets EQ at the start, as a power-up leaves it. ATD sets EQ at 0.2 ns while C and D sit at their idle level and CLOCK is low. CLOCK is high from
* 1 ns to 3 ns, and C and D move to their equalized level meanwhile, as the amplifier takes them.
.csparam vdd_v={vdd}
.csparam ceq_v={ceq}
.csparam clow_v={clow}
vbl vbl 0 {vbl}
vwe we 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+tedge} 0)
vatd atd 0 pwl(0 0 0.2n 0 {0.2n+tedge} {vdd} 0.5n {vdd} {0.5n+tedge} 0)
vclk clock 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 3n {vdd} {3n+tedge} 0)
