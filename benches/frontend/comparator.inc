* comparator form: a hand netlist of the study, leesa_csa as generated at commit 29ebe61 with its sinks widened to 4 um as in the folded form, on leesa_colsel as generated (cells.inc)
.subckt leesa_csa_comparator DL DLB C D P Q CLOCK VBN VBP VDD VSS
XMKP CLKB CLOCK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMKN CLKB CLOCK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSL DL VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMSR DLB VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMIL P Q DL VSS sg13_lv_nmos w=2u l=0.3u ng=2
XMIR Q P DLB VSS sg13_lv_nmos w=2u l=0.3u ng=2
XMLL P VBP VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMLR Q VBP VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMDP P VSS Q VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMCL XL P T VSS sg13_lv_nmos w=2u l=0.3u ng=2
XMCR XR Q T VSS sg13_lv_nmos w=2u l=0.3u ng=2
XMCT T CLKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMXL C D XL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMXR D C XR VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPL C D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPR D C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRC C CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRD D CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRL XL CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRR XR CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends leesa_csa_comparator

* the study's interface, with bench diodes for VBL and VBN
.subckt frontend bl blb dl dlb a b c d p q clock csb eq vbp vref vdd
xcs bl blb dl dlb csb eq a b vbl vdd 0 leesa_colsel
xsa dl dlb c d p q clock vbn vbp vdd 0 leesa_csa_comparator

* bias from bench references, their supply current through vbias
xbl vbl vbl vddbias vddbias sg13_lv_pmos w={w_load} l={l_load} ng={ng_load}
ibl vbl 0 {i_load}
xbn vbn vbn 0 0 sg13_lv_nmos w={w_sink} l={l_sink} ng={ng_sink}
ibn vddbias vbn {i_sink}
vbias vdd vddbias 0

* VBP loop and data-line level, also the reference switches' VREF
* Clamped to the rails, the loop sets VBP so that DL sits at v_dl when loop_gain is 100 (op.sp).
* With loop_gain 0 it holds VBP at the vbp parameter, the op's value.
vdl vdl 0 {v_dl}
vref vref vdl 0
vmid mid 0 {vbp}
ebp vbp_raw mid dl vdl {loop_gain}
bbp vbp 0 v = max(0, min({vdd}, v(vbp_raw)))
.ends frontend
