# Front end of the read path

The front end is the path from the bitlines through the conveyor (leesa_colsel)
to the amplifier's latch nodes C and D (leesa_csa). We built leesa_csa in the
folded split-load form. Each data line ends in an NMOS sink and in the source
of an NMOS input device whose drain is C or D. The two input devices' gates
are cross-coupled, and PMOS loads hang from VDD on C and D. While CLOCK is
high only the small sinks and loads are on, and a PMOS equalizer shorts C to
D. When CLOCK falls, the large sinks, the large loads and a PMOS cross pair
join and the input pair regenerates on C and D. A second PMOS equalizer
shorts C to D while EQ is low, between reads. leesa_colsel feeds the
bitlines from current-source loads behind select switches, and its M3 and M4
are wider than M1 and M2, so that gm(M3) stays a little above gm(M1).

It decides every read right at every corner with 1 pF on the bitlines and
data lines, and at five of the seven corners with 4 pF. Its offset is far
outside the specification. No form that we tried brings the offset within
5 uA or decides every read right at 4 pF, so offset_3sigma,
offset_3sigma_corners and sense_delay stay on signoff/pending. The reasons
are given under "What binds" below.

## Forms

| form | netlist | what it is |
|---|---|---|
| baseline | benches/frontend/baseline.inc | the first build, frozen: triode loads on CSB, M1 to M4 of 8/0.5 um, NMOS input diodes mirrored onto C and D, NMOS equalizer |
| comparator | benches/frontend/comparator.inc | an always-on folded input stage (cross-coupled NMOS pair onto P and Q, held short of latching by a triode PMOS across P and Q) followed by a clocked latch comparator whose C and D rest at VDD |
| folded | cells/leesa_csa.spice, generated | the chosen form, described above |

The comparator and folded forms use the same leesa_colsel, generated from
design/sizes.toml. The comparator form was our first choice. Reads at 4 pF
showed that its input stage passes almost none of the signal to P and Q
within the 1 ns before the CLOCK fall, and that P and Q keep the previous
read's sign (design review, front-end table).

## Benches

All benches are ngspice decks in benches/frontend. The bias voltages come
from bench references: a PMOS diode of the load's size fed with i_load_ua for
VBL, an NMOS diode of the sink's size fed with i_sink_ua for VBN, and VBP from
a DC loop that holds the data lines at v_dl_v in the equalization state (all
in the [bias] table of the sizes file). The transients hold VBP at that
value. Three stand-ins take the place of cells that are not built yet:

- a data-line equalizer and reference, NMOS switches that join DL and DLB and
  hold them at v_dl_v while EQ is low (leesa_column);
- a bitline precharge and equalizer, PMOS switches of 10/0.13 um to the read
  level from the word-line fall to just before the next word-line rise
  (leesa_wdrv);
- EQ as a bench pulse, high from the access until 2.5 ns after the CLOCK fall
  (the timing cell lets it fall when the read is complete).

| deck | measures |
|---|---|
| op.sp | the equalization state (CLOCK high, column selected, EQ high, no cell current): VBP, the levels, the current from VDD, and each device's drops and saturation voltage |
| ac.sp | the differential input resistance at BL/BLB and at DL/DLB, CLOCK high and CLOCK low, at 1 kHz |
| read.sp | four reads in 10 ns cycles: BLB, BL, BLB, BLB. For reads 1 and 2 (each after a read of the opposite value) the share of the current difference at the decision nodes and at the data lines, C - D at the CLOCK fall, the delay from the CLOCK fall to \|C - D\| = VDD/2, and \|A - B\| as the read starts. For reads 1 to 3, C - D 0.1 ns before EQ falls, in the sense of the right decision |
| offset.sp | the bitline current at which the decision flips, by bisection, after a read of the opposite value, with the current stepping in at the word-line rise |

The cell current steps in at the word-line rise, 1 ns before CLOCK falls.
"Share at C and D" is the change of the difference between the two decision
branches' currents (the input devices in the folded and comparator forms,
the mirrors in the baseline) over the cell current. After the CLOCK fall the
folded form's input devices are the latch, so its share 0.3 ns later is
mostly the latch's own current. The share at the data lines, the change of
I(M3) - I(M4) over the cell current, is the figure that shows how much
signal has arrived.

The headroom margins of the read stack each count their required spare, so
0 or more is met:

| margin | condition |
|---|---|
| load | V_SD(switch) + V_SD,sat(load) + V_SG(M1) + V_SG(M3) <= VDD - 100 mV |
| m1 | V_SD(M1) >= V_SD,sat(M1) |
| m3 | V_A - V_DL >= V_SD,sat(M3) + 50 mV |
| sink | V_DL >= V_DS,sat(sink) + 50 mV |
| input, upper | the input device and the small load of C in saturation |

V_SD,sat is the PSP model's own vdss at the device's operating point. The
first build's load is a switch in triode, so its own drop counts in place of
a saturation voltage.

## Results at the seven corners

The tables come from `make frontend` (which runs `leesa frontend --offset`
and then `leesa frontend --tables build/frontend/results.json`) at commit
9f3d94e on 2026-12-23: 366 ngspice runs, 281 CPU seconds. Resistances are in
kOhm, "right" counts the reads decided right out of six (reads 1 to 3 at
5 uA and at 20 uA), and the delay columns give reads 1 / 2. A delay of "-"
means that |C - D| never reached VDD/2 before EQ fell.

### folded (chosen)

| corner | R_BL high | R_BL low | R_DL high | R_DL low | supply, uA | margins, mV |
|---|---|---|---|---|---|---|
| tt | 0.56 k | 0.28 k | 17.79 k | 30.87 k | 22.6 | input 267, load -22, m1 351, m3 14, sink 40, upper 344 |
| ss_hot | 0.67 k | 1.01 k | 20.51 k | 23.09 k | 22.6 | input 230, load -145, m1 299, m3 -28, sink -10, upper 172 |
| ss_cold | 1.28 k | 1.13 k | 10.01 k | 125.77 k | 21.5 | input 416, load -207, m1 428, m3 128, sink 74, upper 80 |
| ff_hot | 1.36 k | 8.96 k | 21.63 k | 29.79 k | 23.6 | input 112, load 258, m1 232, m3 -149, sink -7, upper 543 |
| ff_cold | 0.43 k | 0.58 k | 15.40 k | 24.67 k | 22.6 | input 284, load 132, m1 380, m3 29, sink 77, upper 514 |
| sf | 0.35 k | 0.14 k | 19.44 k | 30.70 k | 22.3 | input 294, load 26, m1 328, m3 -16, sink 41, upper 325 |
| fs | 0.77 k | 0.39 k | 15.16 k | 30.94 k | 22.8 | input 242, load -73, m1 375, m3 46, sink 40, upper 362 |

| corner | C | share at fall, % | 0.3 ns later, % | at DL, fall, % | at DL, 0.3 ns, % | C - D at fall, mV | A - B at start, mV | delay 5 uA, ns | delay 20 uA, ns | right, of 6 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 pF | 1.35 | 63.78 | 39.1 | 56.8 | 0.111 | 0.0000 | 0.66 / 0.66 | 0.52 / 0.52 | 6 |
| tt | 4 pF | -1.25 | 5.46 | 10.4 | 16.3 | 0.013 | 0.0001 | 0.89 / 0.89 | 0.82 / 0.82 | 6 |
| ss_hot | 1 pF | 0.85 | 12.82 | 27.8 | 41.9 | 0.078 | 0.0000 | 1.09 / 1.09 | 0.87 / 0.87 | 6 |
| ss_hot | 4 pF | -2.94 | 2.12 | 7.3 | 11.6 | 0.056 | 0.0007 | 1.25 / 1.23 | 1.50 / 1.56 | 5 |
| ss_cold | 1 pF | 1.17 | 54.84 | 20.4 | 31.3 | 0.056 | 0.0000 | 0.74 / 0.74 | 0.60 / 0.60 | 6 |
| ss_cold | 4 pF | -26.19 | 29.55 | 5.0 | 8.2 | 0.087 | 0.0010 | 0.73 / 0.72 | 0.76 / 0.76 | 4 |
| ff_hot | 1 pF | 0.91 | 267.23 | 26.8 | 37.9 | 0.061 | 0.0000 | 0.47 / 0.47 | 0.39 / 0.39 | 6 |
| ff_hot | 4 pF | -2.50 | 22.48 | 6.8 | 9.9 | 0.006 | 0.0001 | 0.61 / 0.61 | 0.55 / 0.55 | 6 |
| ff_cold | 1 pF | 2.25 | 1108.63 | 51.5 | 71.7 | 0.141 | 0.0000 | 0.37 / 0.37 | 0.30 / 0.30 | 6 |
| ff_cold | 4 pF | -0.63 | 77.41 | 14.0 | 21.6 | 0.008 | 0.0000 | 0.52 / 0.52 | 0.44 / 0.44 | 6 |
| sf | 1 pF | 1.26 | 64.44 | 39.4 | 57.2 | 0.065 | 0.0000 | 0.64 / 0.64 | 0.51 / 0.51 | 6 |
| sf | 4 pF | -1.42 | 6.01 | 10.5 | 16.4 | 0.009 | 0.0001 | 0.86 / 0.86 | 0.81 / 0.81 | 6 |
| fs | 1 pF | 1.58 | 67.72 | 38.9 | 56.5 | 0.230 | 0.0000 | 0.67 / 0.67 | 0.53 / 0.53 | 6 |
| fs | 4 pF | -1.22 | 5.15 | 10.3 | 16.1 | 0.022 | 0.0001 | 0.92 / 0.92 | 0.83 / 0.83 | 6 |

Every read missed at 4 pF is the repeated read 3, at ss_hot with 5 uA and at
ss_cold with 5 and 20 uA. There the decision still follows the previous read:
the loads carry least current at the slow corners (the load margin is
-145 and -207 mV), so the signal is smallest.

| corner | range | samples | no flip | mean, uA | sigma, uA | mean + 3 sigma, uA |
|---|---|---|---|---|---|---|
| tt | +-8 uA | 30 | 30 | - | - | - |
| ss_cold | +-8 uA | 10 | 10 | - | - | - |
| tt | +-64 uA | 30 | 23 | -4.49 | 36.83 | 114.97 |
| ss_cold | +-64 uA | 10 | 10 | - | - | - |

The mean and sigma are those of the samples that flip, so they understate the
spread: most samples lie beyond 64 uA.

### comparator

| corner | R_BL high | R_BL low | R_DL high | R_DL low | supply, uA | margins, mV |
|---|---|---|---|---|---|---|
| tt | 0.98 k | 0.98 k | 8.76 k | 8.76 k | 22.6 | input 267, load -22, m1 351, m3 14, sink 40, upper 344 |
| ss_hot | 1.21 k | 1.21 k | 10.48 k | 10.48 k | 22.6 | input 230, load -145, m1 299, m3 -28, sink -10, upper 172 |
| ss_cold | 1.41 k | 1.41 k | 5.40 k | 5.40 k | 21.5 | input 416, load -207, m1 428, m3 128, sink 74, upper 80 |
| ff_hot | 2.16 k | 2.16 k | 6.63 k | 6.62 k | 23.6 | input 112, load 258, m1 232, m3 -149, sink -7, upper 543 |
| ff_cold | 0.77 k | 0.77 k | 7.98 k | 7.98 k | 22.6 | input 284, load 132, m1 380, m3 29, sink 77, upper 514 |
| sf | 0.73 k | 0.73 k | 12.40 k | 12.40 k | 22.3 | input 294, load 26, m1 328, m3 -16, sink 41, upper 325 |
| fs | 1.26 k | 1.26 k | 3.29 k | 3.29 k | 22.8 | input 242, load -73, m1 375, m3 46, sink 40, upper 362 |

| corner | C | share at fall, % | 0.3 ns later, % | at DL, fall, % | at DL, 0.3 ns, % | C - D at fall, mV | A - B at start, mV | delay 5 uA, ns | delay 20 uA, ns | right, of 6 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 pF | 2.10 | 0.87 | 38.9 | 56.8 | 0.000 | 0.0000 | 0.39 / 0.39 | 0.34 / 0.34 | 6 |
| tt | 4 pF | 0.18 | 0.21 | 10.3 | 16.2 | -0.000 | 0.0001 | 0.52 / 0.50 | 0.47 / 0.46 | 2 |
| ss_hot | 1 pF | 1.24 | 0.53 | 27.5 | 41.6 | -0.000 | 0.0000 | 0.61 / 0.61 | 0.53 / 0.53 | 6 |
| ss_hot | 4 pF | 0.10 | 0.62 | 7.1 | 11.3 | 0.000 | 0.0003 | 0.65 / 0.65 | 0.57 / 0.57 | 2 |
| ss_cold | 1 pF | 1.84 | 0.78 | 20.2 | 31.2 | -0.000 | 0.0000 | 0.99 / 0.99 | 0.80 / 0.80 | 6 |
| ss_cold | 4 pF | 0.25 | 0.93 | 4.9 | 8.0 | 0.000 | 0.0002 | 1.13 / 1.16 | 0.97 / 0.99 | 2 |
| ff_hot | 1 pF | 1.67 | 2.01 | 28.7 | 40.9 | -0.001 | 0.0000 | 0.38 / 0.38 | 0.34 / 0.34 | 6 |
| ff_hot | 4 pF | 0.35 | 0.37 | 7.4 | 11.0 | -0.001 | 0.0000 | 0.48 / 0.47 | 0.41 / 0.39 | 4 |
| ff_cold | 1 pF | 3.29 | 4.39 | 51.4 | 72.1 | -0.002 | 0.0000 | 0.28 / 0.28 | 0.25 / 0.25 | 6 |
| ff_cold | 4 pF | 0.22 | 0.75 | 14.0 | 21.6 | -0.002 | 0.0000 | 0.35 / 0.35 | 0.31 / 0.31 | 6 |
| sf | 1 pF | 1.78 | 0.65 | 39.2 | 57.1 | 0.001 | 0.0000 | 0.40 / 0.40 | 0.35 / 0.35 | 6 |
| sf | 4 pF | 0.12 | 0.18 | 10.4 | 16.3 | -0.001 | 0.0001 | 0.51 / 0.53 | 0.47 / 0.48 | 2 |
| fs | 1 pF | 4.01 | 2.69 | 38.8 | 56.6 | -0.000 | 0.0000 | 0.39 / 0.39 | 0.33 / 0.33 | 6 |
| fs | 4 pF | 1.00 | 1.35 | 10.3 | 16.1 | 0.000 | 0.0000 | 0.41 / 0.38 | 0.35 / 0.34 | 2 |

C and D rest at VDD in this form, so C - D at the fall is always near 0.
The signal sits on P - Q.

| corner | range | samples | no flip |
|---|---|---|---|
| tt | +-8 uA | 30 | 30 |
| ss_cold | +-8 uA | 10 | 10 |
| tt | +-64 uA | 30 | 29 |
| ss_cold | +-64 uA | 10 | 10 |

### baseline

| corner | R_BL high | R_BL low | R_DL high | R_DL low | supply, uA | margins, mV |
|---|---|---|---|---|---|---|
| tt | 0.23 k | 0.23 k | 7.00 k | 7.00 k | 56.9 | load -100, m1 367, m3 -56 |
| ss_hot | 0.51 k | 0.51 k | 13.64 k | 13.64 k | 32.4 | load -100, m1 304, m3 -75 |
| ss_cold | 0.41 k | 0.41 k | 12.07 k | 12.07 k | 22.8 | load -100, m1 415, m3 -12 |
| ff_hot | 0.53 k | 0.53 k | 6.49 k | 6.49 k | 101.7 | load -100, m1 292, m3 -135 |
| ff_cold | 0.13 k | 0.13 k | 3.56 k | 3.56 k | 110.9 | load -100, m1 398, m3 -60 |
| sf | 0.52 k | 0.52 k | 6.93 k | 6.93 k | 64.8 | load -100, m1 351, m3 -105 |
| fs | 0.09 k | 0.09 k | 7.45 k | 7.45 k | 49.6 | load -100, m1 382, m3 -8 |

The baseline's load margin is -100 mV at every corner because its loads'
own drop fills the stack: the current follows the load's triode resistance
rather than a bias, as the supply column shows (22.8 to 110.9 uA).

| corner | C | share at fall, % | 0.3 ns later, % | at DL, fall, % | at DL, 0.3 ns, % | C - D at fall, mV | A - B at start, mV | delay 5 uA, ns | delay 20 uA, ns | right, of 6 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 pF | -51.69 | 21.07 | 21.2 | 36.0 | -0.779 | 0.0000 | 0.18 / 0.18 | 0.19 / 0.18 | 4 |
| tt | 4 pF | -54.44 | 4.87 | 6.0 | 10.9 | -0.188 | 0.0002 | 0.22 / 0.22 | 0.21 / 0.22 | 4 |
| ss_hot | 1 pF | -60.51 | -28.31 | 7.5 | 14.0 | -0.370 | 0.0001 | 0.31 / 0.30 | 0.31 / 0.30 | 4 |
| ss_hot | 4 pF | -60.52 | -50.93 | 2.0 | 3.9 | -0.047 | 0.0004 | 0.36 / 0.37 | 0.34 / 0.39 | 4 |
| ss_cold | 1 pF | -1.49 | 0.44 | 7.1 | 13.3 | -188.487 | 0.0001 | 0.09 / 0.09 | 0.09 / 0.09 | 4 |
| ss_cold | 4 pF | -1.48 | 0.10 | 1.9 | 3.7 | -188.309 | 0.0003 | 0.09 / 0.09 | 0.09 / 0.09 | 4 |
| ff_hot | 1 pF | -114.46 | 31.07 | 32.1 | 51.5 | -0.265 | 0.0000 | 0.19 / 0.18 | 0.20 / 0.18 | 4 |
| ff_hot | 4 pF | -119.66 | 6.46 | 9.4 | 16.4 | -0.071 | 0.0001 | 0.22 / 0.22 | 0.22 / 0.22 | 4 |
| ff_cold | 1 pF | -46.32 | 79.89 | 54.0 | 81.0 | -1.230 | 0.0000 | 0.13 / 0.12 | 0.14 / 0.12 | 4 |
| ff_cold | 4 pF | -50.21 | 17.92 | 17.4 | 29.5 | -0.245 | 0.0000 | 0.15 / 0.15 | 0.15 / 0.15 | 4 |
| sf | 1 pF | -33.04 | 21.62 | 25.6 | 42.2 | -0.849 | 0.0000 | 0.23 / 0.22 | 0.23 / 0.22 | 4 |
| sf | 4 pF | -36.53 | 1.27 | 7.4 | 13.1 | -0.194 | 0.0002 | 0.27 / 0.27 | 0.26 / 0.28 | 4 |
| fs | 1 pF | -72.96 | 17.94 | 17.6 | 30.5 | -0.686 | 0.0000 | 0.16 / 0.16 | 0.17 / 0.16 | 4 |
| fs | 4 pF | -74.43 | 4.04 | 4.9 | 9.0 | -0.169 | 0.0001 | 0.19 / 0.19 | 0.19 / 0.19 | 4 |

The baseline decides every read as a read from BLB (read 1 wrong, reads 2 and
3 right), so its short delays are those of a decision made before the
signal. Its NMOS equalizer leaves C - D at -188 mV at ss_cold. Its mirror
currents swing with the CLOCK edge, which gives the negative shares at the
fall. No sample of its offset flips within +-8 uA or +-64 uA, at tt or at
ss_cold.

## Input resistance against the hand formula

With CLOCK high each half of the folded input is
1 / (g_sink + (gm + gds) G / (G - gm + gds)), with G the small load's and
twice the equalizer's conductance, which is 1/gm - R_load for a small gds.
The equalizer makes R_load small, so the pair cancels nothing and the data
lines see about 2/gm. At the bitlines each half of the conveyor is
r = (gm3 + gds3 - (gm1 - gds1)(1 + gds3 R)) / ((gm3 + gds3)(gm1 + gds1)),
with R the half-resistance at the data lines, which is the plan's formula for
R = 0. `leesa frontend` prints both from the operating point's gm and gds
(`frontend.folded.CORNER.rin.dl.hand_ohm` and `rin.bl.hand_ohm`), and
tests/test_frontend.py holds them within 15 % of the AC figure at tt.

| tt, CLOCK high | AC | hand |
|---|---|---|
| differential, DL/DLB | 17795 Ohm | 19640 Ohm |
| differential, BL/BLB | 562 Ohm | 544 Ohm |

The figures come from the `make frontend` run above. At ff_hot the bitline
formula gives -2192 Ohm against 1362 Ohm measured, because M3 is in triode
there (margin m3 of -149 mV) and its gds is no longer small.

## Time before the CLOCK fall

The plan asks for the share that has arrived 1, 2 and 3 ns after the
word-line rise, and judges the rows at 1 ns. `leesa frontend --forms folded
--tclk 2n` and `--tclk 3n` at commit db941b5 on 2026-12-23 (42 ngspice runs
each) repeated the folded form's benches with the CLOCK fall moved. With
4 pF and 5 uA the table gives the share at the data lines at the fall
(read 1), C - D at the fall (read 2, mV), and the reads decided right out of
six (5 and 20 uA):

| corner | 1 ns: share, % | C - D | right | 2 ns: share, % | C - D | right | 3 ns: share, % | C - D | right |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.4 | 0.013 | 6 | 31.7 | 0.067 | 6 | 53.7 | 0.179 | 6 |
| ss_hot | 7.3 | 0.056 | 5 | 23.5 | 0.125 | 5 | 41.8 | 0.248 | 6 |
| ss_cold | 5.0 | 0.087 | 4 | 17.5 | 0.145 | 5 | 32.9 | 0.250 | 5 |
| ff_hot | 6.8 | 0.006 | 6 | 17.7 | 0.031 | 6 | 28.3 | 0.081 | 6 |
| ff_cold | 14.0 | 0.008 | 6 | 40.5 | 0.061 | 6 | 65.3 | 0.168 | 6 |
| sf | 10.5 | 0.009 | 6 | 32.0 | 0.041 | 6 | 54.0 | 0.106 | 6 |
| fs | 10.3 | 0.022 | 6 | 31.4 | 0.138 | 6 | 53.2 | 0.389 | 6 |

The 1 ns columns are those of the tables above. Even at 3 ns the repeated
read fails at ss_cold, and C - D at the fall stays below 0.4 mV.

## Crossings

`make crossings` at commit 9f3d94e on 2026-12-23 ran the headroom check and
the folded form's operating point, resistances and reads at the four
crossings. Its headroom check passed with every miss on the pending list.

| corner | R_BL high | R_BL low | R_DL high | R_DL low | supply, uA | margins, mV |
|---|---|---|---|---|---|---|
| ff_hot_low | 1.10 k | 4.80 k | 21.37 k | 32.86 k | 23.6 | input 114, load 51, m1 201, m3 -149, sink -9, upper 295 |
| ss_cold_high | 0.65 k | 0.42 k | 15.24 k | 29.24 k | 21.5 | input 396, load -57, m1 472, m3 148, sink 76, upper 406 |
| sf_cold_low | 0.60 k | 0.80 k | 15.36 k | 21.85 k | 21.7 | input 370, load -117, m1 372, m3 56, sink 75, upper 181 |
| fs_cold_low | 1.04 k | 0.73 k | 10.14 k | 35.10 k | 22.3 | input 327, load -185, m1 411, m3 107, sink 74, upper 183 |

| corner | C | at DL, fall, % | C - D at fall, mV | delay 5 uA, ns | delay 20 uA, ns | right, of 6 |
|---|---|---|---|---|---|---|
| ff_hot_low | 1 pF | 27.6 | 0.059 | 0.68 / 0.68 | 0.56 / 0.56 | 6 |
| ff_hot_low | 4 pF | 7.3 | 0.023 | 0.80 / 0.80 | 0.80 / 0.80 | 5 |
| ss_cold_high | 1 pF | 51.8 | 0.180 | 0.65 / 0.65 | 0.50 / 0.50 | 6 |
| ss_cold_high | 4 pF | 14.1 | 0.013 | 0.95 / 0.95 | 0.81 / 0.81 | 6 |
| sf_cold_low | 1 pF | 46.1 | 0.077 | 0.77 / 0.77 | 0.59 / 0.59 | 6 |
| sf_cold_low | 4 pF | 12.6 | 0.023 | 0.96 / 0.96 | 1.18 / 1.24 | 5 |
| fs_cold_low | 1 pF | 32.2 | 0.158 | 0.69 / 0.69 | 0.55 / 0.55 | 6 |
| fs_cold_low | 4 pF | 8.3 | 0.060 | 0.82 / 0.82 | 0.83 / 0.83 | 5 |

The crossings behave as the nearest corners do: the headroom misses of the
cold, low-supply points are those of ss_cold, ff_hot_low's are those of
ff_hot, and at 4 pF one read in six goes wrong at three of the four
crossings. These misses are listed on signoff/pending.

## Attempts at the offset

Each attempt ran the folded form's benches and 30 Monte Carlo samples at tt
and 10 at ss_cold (seeds 1000 on, the kit's mismatch sections), 4 pF.

| attempt | command, commit | tt, +-64 uA | ss_cold, +-64 uA | reads |
|---|---|---|---|---|
| 1. the chosen form | `make frontend`, 9f3d94e | 7 of 30 flip; sigma 36.8 uA of those | none of 10 flips | as above |
| 2. input pair four times the area (8/0.6 um), for less latch mismatch | `leesa frontend --offset --forms folded --corners tt,ss_cold --sizes design/attempts/input_large.toml`, d733d3c | 6 of 30 flip; sigma 31.5 uA | none of 10 flips | the repeated read fails at tt and ss_cold with 4 pF |
| 3. 3 ns from the word-line rise to the CLOCK fall, a change of the plan's timing | `leesa frontend --offset --forms folded --corners tt,ss_cold --tclk 3n`, d733d3c | 29 of 30 flip; mean 3.4, sigma 20.6, mean + 3 sigma 65.3 uA | 10 of 10 flip; mean + 3 sigma 44.1 uA | the repeated read fails at ss_cold with 4 pF, 5 uA |
| 4. the comparator form | `make frontend`, 9f3d94e | 1 of 30 flips | none of 10 flips | reads at 4 pF wrong at six of the seven corners |

With 3 ns, 21 of the 30 samples at tt still lie beyond +-8 uA. The best
figure is attempt 3's, mean + 3 sigma of 65.3 uA at tt, thirteen times the
5 uA limit, and it needs a change of the plan's timing. Attempt 1 is the
best within the plan.

## What binds

Two constraints bind, and neither yields to sizing within the plan.

The signal arrives too slowly. With 4 pF on the bitlines, 5 to 14 % of the
cell's current difference has reached the data lines at the CLOCK fall, 1 ns
after the word-line rise. The conveyor rings with the bitline capacitance at
w_n = gm / sqrt(C_A C_BL), which the review of the comparator form put near
3e8 rad/s at tt with about 8 uA per side (design review, conveyor-too-slow).
The amplifier's input resistance with C and D equalized is 10 to 22 kOhm, so
the little current that arrives makes 6 to 87 uV of C - D at the fall for
5 uA, while the mismatch of the latch leaves millivolts. Attempts 1 and 2
leave most samples beyond 64 uA. Attempt 3 gives the signal three times as
long and still has a sigma of 20.6 uA at tt, twelve times the 1.7 uA that a
3-sigma offset of 5 uA allows. The ways out change the plan: a preamplifier
with gain between the data lines and the latch, within the 30 uA per column,
a longer time before the CLOCK fall, fewer rows per bitline, or sensing the
bitline voltage.

The supply binds the read stack. The select switch, the load's saturation
voltage and the two PMOS source-gate drops of M1 and M3 need more than
VDD - 100 mV at ss_cold (load margin -207 mV) and at the cold, low-supply
crossings, and at ff_hot and ff_hot_low M3's source sits so low that M3 and
the sink cannot both keep their spare at any data-line level (m3 -149 mV with
the level at 0.25 V). The load margin is short by 22 mV even at tt. A wider M3
raises the first margin and lowers the second. The plan names the way out, a
well bias of M3 that lowers its threshold, and the data-line reference set
per corner inside M3's window. Neither is built.

## Layout

leesa_csa and leesa_colsel in this form are drawn by leesa/layout/csa.py and
colsel.py ("Layout of the read path" describes both) and are clean through
`signoff run signoff/leesa.toml --only drc,lvs,pex` at commit 205628d on
2026-12-23:

| cell | size | area | wiring |
|---|---|---|---|
| leesa_colsel | 23.52 x 11.34 um | 266.72 um2 | 60.06 fF |
| leesa_csa | 15.90 x 15.63 um | 248.52 um2 | 34.58 fF |

The wide sizing (tests/cases/sizes_wide.toml) passed drc and lvs in
`make signoff-wide` at the same commit, with 419.60 and 385.73 um2.
