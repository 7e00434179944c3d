* headroom: one device alone at the terminal voltages that the front end's operating point gave it
.include corner.inc
.include params.inc
* The magnitudes are the model's own, so polarity -1 puts a PMOS drain and gate below its source.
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
