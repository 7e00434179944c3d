* gmid mismatch: ID-VGS of 2N like instances in the linear region, one model draw each
* corner.inc holds the kit's mismatch section, .temp and .option seed.
* params.inc sets vds, vg_end and vg_step; each is negative for PMOS.
* instances.inc holds the 2N instances xK between d g s b (ng=1).
* .spiceinit sets the list mismatch_ids of the vectors @n.xK.<model>[ids], in instance order.
.include corner.inc
.include params.inc
.csparam sweep_end={vg_end}
.csparam sweep_step={vg_step}
vd d 0 {vds}
vg g 0 0
vs s 0 0
vb b s 0
.include instances.inc
.control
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
