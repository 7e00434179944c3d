* gm/ID mismatch pairs, ID against VGS of 2N like instances in the linear region, one model draw each
* Kit mismatch section, .temp and .option seed
.include corner.inc
* vds, vg_end and vg_step, each negative for PMOS
.include params.inc
.csparam sweep_end={vg_end}
.csparam sweep_step={vg_step}
vd d 0 {vds}
vg g 0 0
vs s 0 0
vb b s 0
* Instances xK between d g s b (ng=1)
.include instances.inc
.control
* .spiceinit sets mismatch_ids, the ids vectors of the instances in instance order.
save v(g) $mismatch_ids
dc vg 0 $&sweep_end $&sweep_step
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata mismatch_ids.dat $mismatch_ids
let np = length(v(g))
echo "mismatch_points = $&np"
echo "mismatch_instances = $#mismatch_ids"
.endc
.end
