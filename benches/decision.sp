* first decision: leesa_colsel driving leesa_csa, schematic level. A differential bitline current
* steps in at t = 0 (idiff > 0 draws it from BL, idiff < 0 from BLB); CLOCK is high for tclk, then
* falls with a 50 ps edge and sensing starts. The conveyor's equalizer is off and the column selected.
* params.inc sets vdd, idiff, cbl, cdl, tclk; cells.inc holds leesa_colsel and leesa_csa.
* Prints the time from the CLOCK fall (VDD/2) to |V(C) - V(D)| = VDD/2, and V(C) - V(D) at the end.
.include corner.inc
.include params.inc
.include cells.inc
.csparam vdd_v={vdd}
.csparam tclk_v={tclk}
vdd vdd 0 {vdd}
vcsb csb 0 0
veq eq 0 {vdd}
vclk clock 0 pwl(0 {vdd} {tclk} {vdd} {tclk+50p} 0)
xcs bl blb dl dlb csb eq a b vdd 0 leesa_colsel
xsa dl dlb c d clock vdd 0 leesa_csa
cbl bl 0 {cbl}
cblb blb 0 {cbl}
cdl dl 0 {cdl}
cdlb dlb 0 {cdl}
ibl bl 0 pwl(0 0 50p {max(idiff, 0)})
iblb blb 0 pwl(0 0 50p {max(-idiff, 0)})
.control
let tstop = tclk_v + 3n
tran 5p $&tstop
let half = vdd_v / 2
let cd = v(c) - v(d)
let acd = abs(cd)
meas tran tfall when v(clock)=$&half fall=1
meas tran tsep when acd=$&half cross=1
meas tran cd_end find cd at=$&tstop
let delay = (tsep - tfall) * 1e9
echo "decision_delay_ns = $&delay"
echo "decision_cd_v = $&cd_end"
.endc
.end
