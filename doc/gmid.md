# gm/ID characterisation of sg13_lv_nmos and sg13_lv_pmos

LEESA sizes its devices from tables of current, small-signal parameters,
capacitances and noise, measured in ngspice for both devices at every corner
of the specification, and from Pelgrom coefficients fitted to Monte Carlo
runs on pairs. `make gmid` writes them to build/gmid, and `make gmid-check`
compares each kind of figure at a few points with fresh ngspice runs.

Every figure below comes from one run of `bash .ci/run` (whose `make gmid` and
`make gmid-check` write and check the tables) at commit 84a63c8 on
2026-12-23, on the IHP SG13G2 kit "ihp-sg13g2 (changelog [Unreleased] -
2024-10-14; MOS models revision 200310; sha256 961493b94f7b)", ngspice 45,
except where a line names another source.

## The tables

There is one table a device and corner, build/gmid/DEVICE_CORNER.npz, 14 in
all. build/gmid/set.json, written after them, names the run and each table's
SHA-256, and the lookup refuses a table that is not of that set. Each
table's header names the kit's version, the corner, the command, the run and
the generator (leesa/gmid.py).

| axis | points |
|---|---|
| finger width | 0.15, 0.3, 0.5, 1, 2, 4, 8 um |
| length | 0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.75, 1, 1.5, 2 um |
| VSB | 0, 0.2, 0.4 V |
| VDS | 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2 V |
| VGS | 0 to the corner's VDD in 20 mV steps |

Voltages are magnitudes for both polarities. The tables hold id, gm, gds,
gmb and vth; cgg, cgs, cgd and cdd with the overlap capacitances (and, for
cdd, the drain junction) added to the intrinsic values; sid, sfl, and the
drain-current noise density at 1 MHz and 100 MHz.

The width axis exists because ID per um of the models rises with finger
width. At tt, L = 0.25 um, VGS = 0.555 V and VDS = 0.6 V, direct runs give
24.19 uA/um at W = 1 um, 27.08 uA/um at 2.5 um and 33.56 uA/um at 8 um
(`gmid.width.nmos.tt.*`).

The PSP operating-point capacitances cgg, cgs, cgd and cdd are intrinsic
only, so the tables add the overlaps. At tt, W/L = 1/0.5 um and
VGS = VDS = 0.6 V, the intrinsic cgg is 3.4632 fF, while the gate's AC
capacitance at 1 MHz and the table's cgg (intrinsic plus cgsol and cgdol)
are both 4.7036 fF (`gmid.overlap.nmos.tt.*`).

The 98 sweep runs took `gmid.cpu_s = 99.7` and the Monte Carlo
`pelgrom.cpu_s = 27.8`, against a budget of 6 CPU-min.

## Cross-checks (make gmid-check)

The figures of this table are printed by `make gmid-check` (`gmid.xcheck.*`).

| check | point | table | fresh ngspice | error |
|---|---|---|---|---|
| (a) ID | nmos tt, W 2.5, L 0.32 um, VGS 0.555, VDS 0.6 V | 69.195 uA | 69.267 uA | 0.10 % |
| (a) gm | same | 524.23 uS | 524.97 uS | 0.14 % |
| (a) ID | pmos tt, same point | 11.133 uA | 11.148 uA | 0.13 % |
| (a) gm | same | 106.67 uS | 106.72 uS | 0.04 % |
| (a) ID | nmos ss_cold, W 2.5, L 0.45 um, VGS 0.47, VDS 0.5, VSB 0.1 V | 8.9517 uA | 9.1182 uA | 1.83 % |
| (a) gm | same | 162.37 uS | 164.86 uS | 1.51 % |
| (a) ID | pmos ff_hot, W 2.5, L 0.7 um, VGS 0.65, VDS 0.5, VSB 0.3 V | 13.978 uA | 14.006 uA | 0.20 % |
| (a) gm | same | 73.209 uS | 73.70 uS | 0.67 % |
| (b) gm against dID/dVGS | nmos tt, W 1, L 0.5 um, VGS 0.5, VDS 0.6 V | 124.31 uS | 124.33 uS | 0.01 % |
| (b) | pmos tt, same | 23.227 uS | 23.24 uS | 0.06 % |
| (b) | nmos ff_cold, same | 190.94 uS | 190.95 uS | 0.01 % |
| (d) noise at 1 MHz | nmos tt, point of (a) | 7.881e-23 A2/Hz | 7.922e-23 | 0.5 % |
| (d) noise at 100 MHz | same | 7.794e-24 | 7.881e-24 | 1.1 % |
| (d) noise at 1 MHz | pmos tt | 1.199e-23 | 1.198e-23 | 0.1 % |
| (d) noise at 100 MHz | pmos tt | 2.606e-24 | 2.607e-24 | 0.0 % |
| (d) noise at 1 MHz | nmos ss_cold | 4.845e-24 | 4.976e-24 | 2.6 % |
| (d) noise at 100 MHz | nmos ss_cold | 1.568e-24 | 1.603e-24 | 2.2 % |
| (d) noise at 1 MHz | pmos ff_hot | 6.474e-24 | 6.473e-24 | 0.0 % |
| (d) noise at 100 MHz | pmos ff_hot | 2.492e-24 | 2.485e-24 | 0.3 % |
| (e) cgg against AC | nmos tt, point of (a) | 7.814 fF | 7.809 fF | 0.06 % |
| (e) cgg against AC | pmos tt | 7.455 fF | 7.465 fF | 0.12 % |

Limits: 2 % for (a), (b) and (e); 10 % for (d). The fresh runs of (a), (d)
and (e) are benches/gmid/point.sp: an operating point, an AC run at 1 MHz
and a .noise run through a noiseless current sense.

## Mismatch

`make gmid` prints the coefficients and cross-check (c) (`pelgrom.*`) and
writes them, with the per-geometry sigmas and their bands, to
build/gmid/pelgrom.json. The pooled figures are the ones to size with, and
cross-check (c) predicts from the pooled A_VT.

- Monte Carlo on pairs at tt with the kit's mismatch models
  (mos_tt_mismatch), 200 pairs a geometry, a fixed seed a geometry.
- Extraction: the maximum-gm method at VDS = 50 mV.
- Figures are of the pair difference; the per-device figure is each over
  sqrt(2). Bands are 95 %, from the chi-squared distribution of the pooled
  variance (796 degrees of freedom, 800 pairs a device).

| device | A_VT, least squares | A_VT, pooled | band | A_beta, least squares | A_beta, pooled | band |
|---|---|---|---|---|---|---|
| nmos | 5.307 mV um | 5.348 mV um | 5.098 to 5.625 | 0.781 % um | 0.858 % um | 0.818 to 0.903 |
| pmos | 3.071 mV um | 3.135 mV um | 2.988 to 3.297 | 0.852 % um | 0.738 % um | 0.704 to 0.777 |

| device | W x L | seed | sigma(dVT) | band | sigma(dbeta/beta) | band |
|---|---|---|---|---|---|---|
| nmos | 0.5 x 0.13 um | 1101 | 20.80 mV | 18.94 to 23.06 | 3.00 % | 2.73 to 3.33 |
| nmos | 1 x 0.5 um | 1102 | 7.48 mV | 6.82 to 8.30 | 1.24 % | 1.13 to 1.37 |
| nmos | 2 x 1 um | 1103 | 3.90 mV | 3.56 to 4.33 | 0.614 % | 0.559 to 0.680 |
| nmos | 4 x 2 um | 1104 | 1.865 mV | 1.698 to 2.068 | 0.325 % | 0.296 to 0.360 |
| pmos | 0.5 x 0.13 um | 2101 | 11.95 mV | 10.88 to 13.25 | 3.45 % | 3.14 to 3.83 |
| pmos | 1 x 0.5 um | 2102 | 4.555 mV | 4.148 to 5.052 | 0.977 % | 0.890 to 1.084 |
| pmos | 2 x 1 um | 2103 | 2.286 mV | 2.082 to 2.535 | 0.482 % | 0.439 to 0.535 |
| pmos | 4 x 2 um | 2104 | 1.072 mV | 0.977 to 1.189 | 0.241 % | 0.219 to 0.267 |

- Cross-check (c), W x L = 2.5 x 0.35 um, not in the fit, 200 fresh pairs:
  - nmos, seed 1901: predicted 5.7175 mV, measured 5.4555 mV (band 4.9681
    to 6.0498 mV), -4.58 %.
  - pmos, seed 2901: predicted 3.3514 mV, measured 3.3154 mV (band 3.0192
    to 3.6765 mV), -1.08 %.
  - Limit 15 %. A 200-pair sigma has a 95 % band of about -9 % to +11 %
    (chi-squared, 199 degrees of freedom).
- Against the kit's own figures: the kit's sg13g2_moslv_mismatch.lib sets
  sg13g2_lv_nmos_delvto_mm = 0.0039 and sg13g2_lv_pmos_delvto_mm = 0.0022,
  a sigma of 3.9 and 2.2 mV um a device, 5.52 and 3.11 mV um for a pair.
  The pooled nmos figure lies 3.1 % under the kit's, the pmos figure 0.8 %
  over, both within their bands.
- Known weakness: the least-squares A_beta lies outside the band, which is
  the pooled estimator's, and `make gmid` prints a note for each device.
  Beta mismatch does not follow the Pelgrom law here. The kit also draws W
  and L (sg13g2_lv_nmos_dw_mm = 4e-9 and sg13g2_lv_nmos_dl_mm = 2e-9 m a
  device, the same for pmos), whose share does not shrink as 1 / sqrt(WL),
  and the smallest geometry carries 85 % of the least-squares weight (its
  1 / WL is 15.4 of the four geometries' 18.0 /um2).
