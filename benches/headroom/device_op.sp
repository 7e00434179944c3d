* headroom: one device alone at the terminal voltages that the front end's operating point gave it
* params.inc sets polarity (1 for NMOS, -1 for PMOS), vds, vgs, vsb, w, l, ng; the magnitudes are
* the model's own, so a PMOS gets its drain and gate below its source.
.include corner.inc
.include params.inc
vd d 0 {polarity*vds}
vg g 0 {polarity*vgs}
vb b 0 {-polarity*vsb}
.if (polarity > 0)
xdev d g 0 b sg13_lv_nmos w={w} l={l} ng={ng}
.else
xdev d g 0 b sg13_lv_pmos w={w} l={l} ng={ng}
.endif
.control
op
let ids = abs(i(vd))
echo "device_ids_a = $&ids"
.endc
.end
