* leesa_bias, four leesa_colsel and leesa_csa in the equalization state
* CLOCK high, column 0 selected, EQ high, word lines off. Each cell has a supply source of its own.
* The operating point takes each source's dc value; a transient ramps it from 0 over tramp.

vbias vdd_bias 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcol0 vdd_col0 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcol1 vdd_col1 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcol2 vdd_col2 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcol3 vdd_col3 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vamp vdd_amp 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vclk clock 0 dc {vdd} pwl(0 0 {tramp} {vdd})
veq eq 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vsel csb0 0 0
vun csb1 0 dc {vdd} pwl(0 0 {tramp} {vdd})

xb dl dlb vbl vbn vbp vdl vref vdd_bias 0 leesa_bias
xc0 bl0 blb0 dl dlb csb0 eq a0 b0 vbl vdd_col0 0 leesa_colsel
xc1 bl1 blb1 dl dlb csb1 eq a1 b1 vbl vdd_col1 0 leesa_colsel
xc2 bl2 blb2 dl dlb csb1 eq a2 b2 vbl vdd_col2 0 leesa_colsel
xc3 bl3 blb3 dl dlb csb1 eq a3 b3 vbl vdd_col3 0 leesa_colsel
xsa dl dlb c d clock eq vbn vbp vdd_amp 0 leesa_csa

* line loads
cbl0 bl0 0 {cline}
cblb0 blb0 0 {cline}
cdl dl 0 {cline}
cdlb dlb 0 {cline}

* Precharge stand-ins hold the unselected bitlines, from a supply of their own, since the
* precharge belongs to the write driver and not to the column.
vpre pre 0 dc {vpre} pwl(0 0 {tramp} {vpre})
xp1a bl1 0 pre pre sg13_lv_pmos w=1u l=0.13u ng=1
xp1b blb1 0 pre pre sg13_lv_pmos w=1u l=0.13u ng=1
xp2a bl2 0 pre pre sg13_lv_pmos w=1u l=0.13u ng=1
xp2b blb2 0 pre pre sg13_lv_pmos w=1u l=0.13u ng=1
xp3a bl3 0 pre pre sg13_lv_pmos w=1u l=0.13u ng=1
xp3b blb3 0 pre pre sg13_lv_pmos w=1u l=0.13u ng=1
