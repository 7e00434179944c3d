* the bench timing of every access (period tcyc) and the column's bench stand-ins

* Edges take 62.5 ps from rail to rail, 50 ps from 10 % to 90 %.
.param tedge=62.5p
vdd vdd 0 {vdd}

* Access timing
* The word line rises with CSB's fall at 0.2 ns, CLOCK falls tclk later, and the word line and
* CSB return at tcyc/2. EQ falls 2.5 ns after the CLOCK fall, where the timing cell will take it
* once the read is complete.
vcsb csb 0 pulse({vdd} 0 0.2n {tedge} {tedge} {tcyc/2-0.2n-tedge} {tcyc})
vclk clock 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {tclk-tedge} {tcyc})
veq eq 0 pulse(0 {vdd} 0.01n {tedge} {tedge} {0.2n+tclk+2.5n} {tcyc})
veqb eqb 0 pulse({vdd} 0 0.01n {tedge} {tedge} {0.2n+tclk+2.5n} {tcyc})
vpreb preb 0 pulse(0 {vdd} 0.15n {tedge} {tedge} {tcyc/2-0.15n-tedge} {tcyc})

* Precharge level, front end and line loads
vpre pre 0 {vpre}
xfe bl blb dl dlb a b c d p q clock csb eq vbp vref vdd frontend
cbl bl 0 {cbl}
cblb blb 0 {cbl}
cdl dl 0 {cdl}
cdlb dlb 0 {cdl}

* bitline precharge to the read level, from the word-line fall to just before the next rise; wide,
* so that a bitline drooped by a cell current above the load current is restored within the cycle
xpl bl preb pre vdd sg13_lv_pmos w=10u l=0.13u ng=1
xpr blb preb pre vdd sg13_lv_pmos w=10u l=0.13u ng=1
xpe bl preb blb vdd sg13_lv_pmos w=10u l=0.13u ng=1

* data-line equalizer and reference switches, on while EQ is low
* They join the data lines to the form's VREF, as the column's will join them to leesa_bias's.
xqe dl eqb dlb 0 sg13_lv_nmos w=1u l=0.13u ng=1
xrl dl eqb vref 0 sg13_lv_nmos w=1u l=0.13u ng=1
xrr dlb eqb vref 0 sg13_lv_nmos w=1u l=0.13u ng=1
