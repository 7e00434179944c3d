* gm/ID sweep of one device type and one finger width at one corner, one instance a length
.include corner.inc
* vgsmax (the corner's VDD), pol (+1 nmos, -1 pmos) and vgsstep
.include params.inc
.csparam pol_v={pol}
.csparam vgsmax_v={vgsmax}
.csparam step_v={vgsstep}
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
* Instances x1 to xN between d g s b
.include devices.inc
.control
* .spiceinit sets vdslist and vsblist (magnitudes, V) and savelist (the operating-point values).
set appendwrite
set wr_singlescale
let nsweep = 0
let vstop = pol_v * vgsmax_v
let vstep = pol_v * step_v
save $savelist
* VGS sweep at every VSB and VDS, appended to sweep.txt
foreach vsb $vsblist
  let vbv = -pol_v * $vsb
  alter vb = vbv
  foreach vds $vdslist
    let vdv = pol_v * $vds
    alter vd = vdv
    dc vg 0 $&vstop $&vstep
    wrdata sweep.txt $savelist
    let nsweep = nsweep + 1
    destroy all
  end
end
echo "gmid_sweeps = $&nsweep"
.endc
.end
