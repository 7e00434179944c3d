* folded split-load form: leesa_colsel and leesa_csa as generated from the sizes file (cells.inc)

* the study's interface: P and Q are C and D in this form
.subckt frontend bl blb dl dlb a b c d p q clock csb eq vbp vdd
xcs bl blb dl dlb csb eq a b vbl vdd 0 leesa_colsel
xsa dl dlb c d clock eq vbn vbp vdd 0 leesa_csa
vp p c 0
vq q d 0

* bias from bench references
xbl vbl vbl vdd vdd sg13_lv_pmos w={w_load} l={l_load} ng={ng_load}
ibl vbl 0 {i_load}
xbn vbn vbn 0 0 sg13_lv_nmos w={w_sink} l={l_sink} ng={ng_sink}
ibn vdd vbn {i_sink}
.ends frontend
