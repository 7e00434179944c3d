# gm/ID characterisation of sg13_lv_nmos and sg13_lv_pmos

The tables, the cross-checks and the mismatch figures below come from
`make gmid` and `make gmid-check` at commit 935eb80, 2026-12-23, on the IHP
SG13G2 kit "ihp-sg13g2 (changelog [Unreleased] - 2024-10-14; MOS models
revision 200310; sha256 961493b94f7b)", ngspice 45.

## The tables

- One table a device and corner: build/gmid/DEVICE_CORNER.npz, 14 tables.
- Axes: finger width 0.15, 0.3, 0.5, 1, 2, 4, 8 um; length 0.13, 0.15,
  0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.75, 1, 1.5, 2 um; VSB 0, 0.2,
  0.4 V; VDS 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2 V; VGS from 0 to the
  corner's VDD in 20 mV steps. Voltages are magnitudes for both polarities.
- Quantities: id, gm, gds, gmb, vth; cgg, cgs, cgd, cdd with the overlap
  capacitances (and, for cdd, the drain junction) added to the intrinsic
  values; sid, sfl, and the drain-current noise density at 1 MHz and
  100 MHz.
- Each header names the kit's version, the corner, the command and the
  generator (leesa/gmid.py).
- The width axis exists because ID per um of the models rises with finger
  width: at tt, L = 0.25 um, VGS = 0.555 V, VDS = 0.6 V it is 24.2 uA/um at
  W = 1 um, 27.1 uA/um at 2.5 um and 33.6 uA/um at 8 um.
- The PSP operating-point capacitances cgg, cgs, cgd and cdd are intrinsic
  only. At tt, W/L = 1/0.5 um, VGS = VDS = 0.6 V, cgg is 3.462 fF, and cgg
  plus the overlap capacitances cgsol and cgdol is 4.70188 fF, equal to all
  six digits to the gate's AC capacitance at 1 MHz. The tables hold the sums.
- CPU time: 86.1 to 108.9 CPU-s for the 98 sweep runs (two runs of
  `make gmid`), 22.5 to 28.3 CPU-s for the Monte Carlo. The budget is
  6 CPU-min.

## Cross-checks (make gmid-check)

The figures of this table are printed by `make gmid-check` at commit 935eb80,
2026-12-23.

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

The coefficients, the per-geometry sigmas with their bands, and cross-check (c)
are from `make gmid` at commit 935eb80, 2026-12-23, which writes all of them to
build/gmid/pelgrom.json.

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
  - nmos, seed 1901: predicted 5.674 mV, measured 5.456 mV (band 4.968 to
    6.050 mV), -3.8 %.
  - pmos, seed 2901: predicted 3.283 mV, measured 3.315 mV (band 3.019 to
    3.677 mV), +1.0 %.
  - Limit 15 %. A 200-pair sigma has a 95 % band of about -9 % to +11 %.
- Against the kit's own figures: its delvto is 3.9 mV um a device for nmos
  and 2.2 mV um for pmos, 5.52 and 3.11 mV um for a pair. The nmos fit lies
  3.8 % under, inside its band; the pmos fit 1.3 % under.
- Known weakness: the least-squares A_beta lies outside the band, which is
  the pooled estimator's. Beta mismatch does not follow the Pelgrom law here:
  the kit also draws W and L (4 nm and 2 nm a device), whose share does not
  shrink as 1 / sqrt(WL), and the smallest geometry carries 86 % of the fit's
  weight. The pooled A_beta is the figure to size with.
