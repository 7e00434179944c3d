* gm/ID characterisation: one device type at one corner, W = 1 um a finger, one instance a length.
* .spiceinit sets vdslist and vsblist (magnitudes, V) and savelist (the operating-point values);
* params.inc sets vgsmax (the corner's VDD), pol (+1 nmos, -1 pmos) and vgsstep;
* devices.inc holds the instances x1 .. xN between the nodes d g s b.
* For each VSB and each VDS, VGS is swept from 0 to vgsmax and the values go to sweep.txt.
.include corner.inc
.include params.inc
.csparam pol_v={pol}
.csparam vgsmax_v={vgsmax}
.csparam step_v={vgsstep}
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
.include devices.inc
.control
set appendwrite
set wr_singlescale
let nsweep = 0
let vstop = pol_v * vgsmax_v
let vstep = pol_v * step_v
save $savelist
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
