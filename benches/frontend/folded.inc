* folded split-load form: leesa_colsel, leesa_csa and leesa_bias as generated from the sizes file (cells.inc)

* the study's interface: P and Q are C and D in this form, VBP and VREF come from leesa_bias
.subckt frontend bl blb dl dlb a b c d p q clock csb eq vbp vref vdd
xcs bl blb dl dlb csb eq a b vbl vdd 0 leesa_colsel
xsa dl dlb c d clock eq vbn vbp vdd 0 leesa_csa
vp p c 0
vq q d 0

* bias cell, its supply current through vbias
xbias dl dlb vbl vbn vbp vdl vref vddbias 0 leesa_bias
vbias vdd vddbias 0
.ends frontend
