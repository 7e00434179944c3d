* front end, equalization state: CLOCK high, column selected, EQ high, no cell current
.include corner.inc
.include params.inc
.include cells.inc
.include form.inc
.csparam vdd_v={vdd}
vdd vdd 0 {vdd}
vclk clock 0 {vdd}
vcsb csb 0 0
veq eq 0 {vdd}
xfe bl blb dl dlb a b c d p q clock csb eq vbp vref vdd frontend
.control
op

* Levels, supply current and the bias's share of it
* VDL is the form's own data-line level, VREF the level of the reference switches.
let idd = -i(vdd)
let ibias = i(v.xfe.vbias)
let vdl = v(xfe.vdl)
echo "op.vbp_v = $&v(vbp)"
echo "op.dl_v = $&v(dl)"
echo "op.vdl_v = $&vdl"
echo "op.vref_v = $&v(vref)"
echo "op.a_v = $&v(a)"
echo "op.bl_v = $&v(bl)"
echo "op.p_v = $&v(p)"
echo "op.c_v = $&v(c)"
echo "op.supply_ua = $&idd"
echo "op.bias_ua = $&ibias"

* Each device of device_paths and device_names, set in .spiceinit
let k = 1
foreach path $device_paths
  let vds = @{$path}[vds]
  let vgs = @{$path}[vgs]
  let vsb = @{$path}[vsb]
  let vdss = @{$path}[vdss]
  let ids = @{$path}[ids]
  let gm = @{$path}[gm]
  let gds = @{$path}[gds]
  echo "dev.$device_names[$&k].vds = $&vds"
  echo "dev.$device_names[$&k].vgs = $&vgs"
  echo "dev.$device_names[$&k].vsb = $&vsb"
  echo "dev.$device_names[$&k].vdss = $&vdss"
  echo "dev.$device_names[$&k].ids = $&ids"
  echo "dev.$device_names[$&k].gm = $&gm"
  echo "dev.$device_names[$&k].gds = $&gds"
  let k = k + 1
end
.endc
.end
