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

The folded form takes its bias from leesa_bias, the bias cell. With it the
front end decides every read right at five of the seven corners with 1 pF on
the bitlines and data lines, and at three of the seven with 4 pF. At the cold
corners the amplifier latches while CLOCK is still high, whatever the signal.
Its offset is far outside the specification. No form that we tried brings
the offset within 5 uA or decides every read right at 4 pF, so
offset_3sigma, offset_3sigma_corners and sense_delay stay on
signoff/pending. The reasons are given under "What binds" below.

## Forms

| form | netlist | what it is |
|---|---|---|
| baseline | benches/frontend/baseline.inc | the first build, frozen: triode loads on CSB, M1 to M4 of 8/0.5 um, NMOS input diodes mirrored onto C and D, NMOS equalizer |
| comparator | benches/frontend/comparator.inc | an always-on folded input stage (cross-coupled NMOS pair onto P and Q, held short of latching by a triode PMOS across P and Q) followed by a clocked latch comparator whose C and D rest at VDD |
| folded | cells/leesa_csa.spice and cells/leesa_bias.spice, generated | the chosen form, described above |

The comparator and folded forms use the same leesa_colsel, generated from
design/sizes.toml. The comparator form was our first choice. Reads at 4 pF
showed that its input stage passes almost none of the signal to P and Q
within the 1 ns before the CLOCK fall, and that P and Q keep the previous
read's sign (design review, front-end table). The baseline and comparator
forms are kept as they were for the record, so they still take their bias
from bench references.

## Benches

All benches are ngspice decks in benches/frontend. Each form's include
makes its own bias, and VBP and the data-line level VDL are outputs of the
form. In the folded form leesa_bias makes all of them, as it will in the
column. Its reference current U is about 0.45 uA at tt. VBN sets each
data-line sink to 16 U and VBL each bitline load to 10 U, VDL comes from a
self-cascode, and VBP comes from a loop that compares the common level of DL
and DLB with VDL and sets the small loads of C and D to carry the sinks'
current less the conveyor's. The loop runs in every deck, so the transients
see VBP move. The supply current of op.sp includes the bias cell's own
current, and op.sp prints the cell's share of it.

The baseline and comparator forms keep the bench references of the first
study: a PMOS diode of the load's size fed with i_load_ua for VBL, an NMOS
diode of the sink's size fed with i_sink_ua for VBN, a data-line level of
v_dl_v, and VBP from a DC loop that holds DL at v_dl_v in the equalization
state and holds that value in the transients (all in the [bias] table of the
sizes file). Their supply figure leaves out the bench references' current.

Three stand-ins take the place of cells that are not built yet:

- a data-line equalizer and reference, NMOS switches that join DL and DLB to
  each other and to the form's VDL while EQ is low (leesa_column);
- a bitline precharge and equalizer, PMOS switches of 10/0.13 um to the read
  level from the word-line fall to just before the next word-line rise
  (leesa_wdrv);
- EQ as a bench pulse, high from the access until 2.5 ns after the CLOCK fall
  (the timing cell lets it fall when the read is complete).

| deck | measures |
|---|---|
| op.sp | the equalization state (CLOCK high, column selected, EQ high, no cell current): VBP, DL and VDL, the current from VDD and the bias's share of it, and each device's drops and saturation voltage |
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
f261958 on 2026-12-23: 366 ngspice runs, 356 CPU seconds. VBP is given only
for the forms whose loads of C and D hang from it, and DL is the data-line
level in the equalization state. The supply counts leesa_bias's own
current, whose share is in the bias column, and for the other two forms it
leaves out the bench references. Resistances are in kOhm, "right" counts the
reads decided right out of six (reads 1 to 3 at 5 uA and at 20 uA), and the
delay columns give reads 1 / 2. A delay of "-" means that |C - D| never
reached VDD/2 before EQ fell.

### folded (chosen)

| corner | VBP, V | DL, mV | R_BL high | R_BL low | R_DL high | R_DL low | supply, uA | bias, uA | margins, mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.66 | 190 | 1.03 k | 0.39 k | 19.45 k | 33.89 k | 18.9 | 4.5 | input 248, load 53, m1 339, m3 52, sink -6, upper 447 |
| ss_hot | 0.54 | 214 | 1.34 k | 0.33 k | 29.23 k | 69.69 k | 13.8 | 3.1 | input 201, load -7, m1 273, m3 -36, sink -15, upper 284 |
| ss_cold | 0.41 | 114 | 2.31 k | 0.73 k | 0.01 k | 65.47 k | 20.2 | 4.6 | input 391, load -157, m1 424, m3 251, sink -54, upper 277 |
| ff_hot | 0.95 | 280 | 11.19 k | 7.50 k | 48.24 k | 34.43 k | 17.8 | 4.4 | input 71, load 306, m1 218, m3 -182, sink 45, upper 623 |
| ff_cold | 0.84 | 176 | 0.75 k | 0.19 k | 15.23 k | 22.25 k | 23.4 | 6.1 | input 262, load 156, m1 378, m3 96, sink 7, upper 643 |
| sf | 0.67 | 180 | 1.06 k | 0.38 k | 19.11 k | 32.53 k | 19.5 | 4.6 | input 283, load 116, m1 313, m3 27, sink -17, upper 411 |
| fs | 0.66 | 198 | 1.27 k | 0.40 k | 12.27 k | 35.26 k | 18.1 | 4.4 | input 214, load -11, m1 366, m3 81, sink 4, upper 488 |

With leesa_bias the front end runs on less current than with the bench
references. At tt each sink carries 7.2 uA and each bitline load 4.1 uA,
against 11.3 and 7.0 uA from the references of 12 and 8 uA in the previous
run (`make frontend` at commit 9f3d94e on 2026-12-23), and the front end
draws 18.9 uA from VDD including the bias cell's 4.5 uA. The loop that sets
VBP has a finite gain, so DL sits off VDL by -9 mV at tt, -64 mV at ss_cold
and +44 mV at ff_hot. VDL itself lies between 158 mV (ff_cold) and 246 mV
(ss_hot).

| corner | C | share at fall, % | 0.3 ns later, % | at DL, fall, % | at DL, 0.3 ns, % | C - D at fall, mV | A - B at start, mV | delay 5 uA, ns | delay 20 uA, ns | right, of 6 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 pF | 0.80 | 68.13 | 21.8 | 33.5 | 0.192 | 0.0000 | 0.59 / 0.59 | 0.49 / 0.49 | 6 |
| tt | 4 pF | -0.74 | 3.75 | 5.3 | 8.6 | 0.023 | 0.0000 | 0.82 / 0.82 | 0.72 / 0.72 | 6 |
| ss_hot | 1 pF | 0.21 | 4.65 | 8.5 | 13.9 | 0.089 | 0.0000 | 1.07 / 1.08 | 0.89 / 0.90 | 6 |
| ss_hot | 4 pF | 1.00 | 164.16 | 2.0 | 3.3 | 14.499 | 0.0007 | 0.56 / 0.53 | 0.60 / 0.58 | 4 |
| ss_cold | 1 pF | 122.09 | 104.62 | 18.5 | 28.0 | 451.636 | 0.0806 | 0.07 / 0.08 | 0.07 / 0.08 | 4 |
| ss_cold | 4 pF | 103.33 | 92.28 | 5.3 | 8.2 | 495.272 | 0.0197 | 0.05 / 0.06 | 0.05 / 0.06 | 4 |
| ff_hot | 1 pF | 0.05 | 2.62 | 1.7 | 2.2 | 0.001 | 0.0000 | 0.96 / 0.92 | 0.83 / 0.79 | 6 |
| ff_hot | 4 pF | -2.22 | 4.51 | 0.3 | 0.4 | 0.003 | 0.0002 | 0.88 / 0.88 | 0.88 / 0.88 | 4 |
| ff_cold | 1 pF | 1.80 | 649.57 | 42.9 | 61.7 | 0.101 | 0.0000 | 0.40 / 0.40 | 0.33 / 0.33 | 6 |
| ff_cold | 4 pF | -0.20 | 38.73 | 11.2 | 17.5 | 0.005 | 0.0000 | 0.58 / 0.57 | 0.49 / 0.49 | 6 |
| sf | 1 pF | 0.56 | 59.94 | 19.0 | 29.6 | 0.076 | 0.0000 | 0.59 / 0.59 | 0.49 / 0.49 | 6 |
| sf | 4 pF | -0.63 | 3.64 | 4.6 | 7.5 | 0.005 | 0.0000 | 0.80 / 0.80 | 0.72 / 0.71 | 6 |
| fs | 1 pF | -7.91 | -704.64 | 24.4 | 37.5 | 59.773 | 0.0002 | 0.39 / 0.23 | 0.48 / 0.48 | 5 |
| fs | 4 pF | -0.01 | 106.74 | 5.5 | 8.7 | 182.345 | 0.0018 | 0.16 / 0.14 | 0.16 / 0.15 | 5 |

The reads miss in three ways. At ss_cold read 1 goes wrong with both
capacitances and both currents, and C - D is already 450 to 510 mV at the
CLOCK fall, because the amplifier latches while CLOCK is high and every read
is decided as one from BLB. There the bitline loads carry only 2.1 uA against
the sinks' 7.8 uA, so the loop lowers VBP until the small loads of C and D
carry 5.7 uA. The input pair's gm of 118 uS then matches the 113 uS of the
small load and the equalizers, and the differential resistance at the data
lines with CLOCK high falls to 9 Ohm, the edge of latching. fs shows the same
early latching less strongly (C - D of 60 to 182 mV at the fall of read 2).
At ss_hot and ff_hot with 4 pF the repeated read 3 goes wrong, because the
decision still follows the previous read. At ff_hot only 0.3 % of the current
difference has reached the data lines at the fall with 4 pF, because M3 is
deep in triode (margin m3 of -182 mV with DL at 280 mV) and the conveyor's
input resistance is 11.2 kOhm.

| corner | range | samples | no flip | mean, uA | sigma, uA | mean + 3 sigma, uA |
|---|---|---|---|---|---|---|
| tt | +-8 uA | 30 | 30 | - | - | - |
| ss_cold | +-8 uA | 10 | 10 | - | - | - |
| tt | +-64 uA | 30 | 28 | -27.75 | 8.53 | 53.34 |
| ss_cold | +-64 uA | 10 | 10 | - | - | - |

Only 2 of the 30 samples at tt flip within +-64 uA (7 with the bench
references), so the mean and sigma of those two say little, and most samples
lie beyond 64 uA. At ss_cold the early latch decides every read alike, so no
sample flips.

### comparator

| corner | VBP, V | DL, mV | R_BL high | R_BL low | R_DL high | R_DL low | supply, uA | bias, uA | margins, mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.62 | 250 | 0.98 k | 0.98 k | 8.76 k | 8.76 k | 22.6 | - | input 267, load -22, m1 351, m3 14, sink 40, upper 344 |
| ss_hot | 0.47 | 249 | 1.21 k | 1.21 k | 10.48 k | 10.48 k | 22.6 | - | input 230, load -145, m1 299, m3 -28, sink -10, upper 172 |
| ss_cold | 0.36 | 248 | 1.41 k | 1.41 k | 5.40 k | 5.40 k | 21.5 | - | input 416, load -207, m1 428, m3 128, sink 74, upper 80 |
| ff_hot | 0.84 | 252 | 2.16 k | 2.16 k | 6.63 k | 6.62 k | 23.6 | - | input 112, load 258, m1 232, m3 -149, sink -7, upper 543 |
| ff_cold | 0.79 | 251 | 0.77 k | 0.77 k | 7.98 k | 7.98 k | 22.6 | - | input 284, load 132, m1 380, m3 29, sink 77, upper 514 |
| sf | 0.66 | 251 | 0.73 k | 0.73 k | 12.40 k | 12.40 k | 22.3 | - | input 294, load 26, m1 328, m3 -16, sink 41, upper 325 |
| fs | 0.59 | 250 | 1.26 k | 1.26 k | 3.29 k | 3.29 k | 22.8 | - | input 242, load -73, m1 375, m3 46, sink 40, upper 362 |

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
The signal sits on P - Q. Its figures are those of the previous run, since
its circuit and bench references are unchanged.

| corner | range | samples | no flip |
|---|---|---|---|
| tt | +-8 uA | 30 | 30 |
| ss_cold | +-8 uA | 10 | 10 |
| tt | +-64 uA | 30 | 29 |
| ss_cold | +-64 uA | 10 | 10 |

### baseline

| corner | VBP, V | DL, mV | R_BL high | R_BL low | R_DL high | R_DL low | supply, uA | bias, uA | margins, mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | - | 363 | 0.23 k | 0.23 k | 7.00 k | 7.00 k | 56.9 | - | load -100, m1 367, m3 -56 |
| ss_hot | - | 320 | 0.51 k | 0.51 k | 13.64 k | 13.64 k | 32.4 | - | load -100, m1 304, m3 -75 |
| ss_cold | - | 376 | 0.41 k | 0.41 k | 12.07 k | 12.07 k | 22.8 | - | load -100, m1 415, m3 -12 |
| ff_hot | - | 356 | 0.53 k | 0.53 k | 6.49 k | 6.49 k | 101.7 | - | load -100, m1 292, m3 -135 |
| ff_cold | - | 394 | 0.13 k | 0.13 k | 3.56 k | 3.56 k | 110.9 | - | load -100, m1 398, m3 -60 |
| sf | - | 397 | 0.52 k | 0.52 k | 6.93 k | 6.93 k | 64.8 | - | load -100, m1 351, m3 -105 |
| fs | - | 330 | 0.09 k | 0.09 k | 7.45 k | 7.45 k | 49.6 | - | load -100, m1 382, m3 -8 |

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
| differential, DL/DLB | 19446 Ohm | 21552 Ohm |
| differential, BL/BLB | 1031 Ohm | 1088 Ohm |

The figures come from the `make frontend` run above. At ff_hot the bitline
formula gives -15142 Ohm against 11192 Ohm measured, because M3 is in triode
there (margin m3 of -182 mV) and its gds is no longer small. At ss_cold the
equalizer no longer makes R_load small. G - gm + gds is near 0, and both the
formula and the AC run give about 10 Ohm at the data lines.

## Time before the CLOCK fall

The plan asks for the share that has arrived 1, 2 and 3 ns after the
word-line rise, and judges the rows at 1 ns. `leesa frontend --forms folded
--tclk 2n` and `--tclk 3n` at commit e0a94b5 on 2026-12-23 (42 ngspice runs
each, 48 and 51 CPU seconds) repeated the folded form's benches with the
CLOCK fall moved. With 4 pF and 5 uA the table gives the share at the data
lines at the fall (read 1), C - D at the fall (read 2, mV), and the reads
decided right out of six (5 and 20 uA):

| corner | 1 ns: share, % | C - D | right | 2 ns: share, % | C - D | right | 3 ns: share, % | C - D | right |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.3 | 0.023 | 6 | 18.2 | 0.115 | 6 | 34.0 | 0.442 | 6 |
| ss_hot | 2.0 | 14.499 | 4 | 7.6 | 46.878 | 4 | 15.5 | 106.252 | 4 |
| ss_cold | 5.3 | 495.272 | 4 | 15.6 | 501.690 | 4 | 27.5 | 506.161 | 4 |
| ff_hot | 0.3 | 0.003 | 4 | 0.6 | 0.005 | 4 | 1.0 | 0.006 | 4 |
| ff_cold | 11.2 | 0.005 | 6 | 34.5 | 0.037 | 6 | 58.6 | 0.101 | 6 |
| sf | 4.6 | 0.005 | 6 | 16.0 | 0.043 | 6 | 30.6 | 0.137 | 6 |
| fs | 5.5 | 182.345 | 5 | 21.7 | 169.125 | 2 | 41.3 | 177.589 | 4 |

The 1 ns columns are those of the tables above. More time helps only where
the equalized amplifier holds still. At tt, ff_cold and sf the share grows to
31 to 59 % at 3 ns, while C - D at the fall stays below 0.5 mV. At ss_hot,
ss_cold and fs the amplifier drifts into a latch while CLOCK is high, so a
longer wait makes C - D at the fall larger without making the reads right.
At ff_hot no more than 1 % of the signal arrives even at 3 ns.

## Crossings

`make crossings` at commit e4fd5a5 on 2026-12-23 ran the headroom check and
the folded form's operating point, resistances and reads at the four
crossings (30 ngspice runs for the front end). Its headroom check passed
with every miss on the pending list.

| corner | VBP, V | DL, mV | R_BL high | R_BL low | R_DL high | R_DL low | supply, uA | bias, uA | margins, mV |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 0.72 | 249 | 8.82 k | 8.58 k | 52.26 k | 41.23 k | 14.6 | 3.6 | input 63, load 137, m1 182, m3 -169, sink 21, upper 426 |
| ss_cold_high | 0.64 | 155 | 1.45 k | 0.62 k | 5.11 k | 33.12 k | 26.7 | 6.0 | input 399, load 5, m1 464, m3 227, sink -20, upper 459 |
| sf_cold_low | 0.51 | 127 | 1.50 k | 0.49 k | 12.11 k | 47.91 k | 20.5 | 4.9 | input 358, load -35, m1 360, m3 154, sink -40, upper 315 |
| fs_cold_low | 0.49 | 136 | 3.25 k | 0.22 k | 50.12 k | 59.20 k | 18.7 | 4.8 | input 295, load -147, m1 408, m3 210, sink -28, upper 385 |

| corner | C | at DL, fall, % | C - D at fall, mV | delay 5 uA, ns | delay 20 uA, ns | right, of 6 |
|---|---|---|---|---|---|---|
| ff_hot_low | 1 pF | 8.6 | 0.011 | 0.96 / 0.95 | 0.80 / 0.79 | 6 |
| ff_hot_low | 4 pF | 2.1 | 0.011 | 0.99 / 1.00 | 1.00 / 1.01 | 4 |
| ss_cold_high | 1 pF | 42.1 | 278.686 | 0.09 / 0.10 | 0.09 / 0.10 | 4 |
| ss_cold_high | 4 pF | 13.6 | 378.676 | 0.07 / 0.08 | 0.07 / 0.08 | 4 |
| sf_cold_low | 1 pF | 27.3 | 180.854 | 0.13 / 0.13 | 0.13 / 0.13 | 4 |
| sf_cold_low | 4 pF | 7.9 | 217.307 | 0.11 / 0.12 | 0.11 / 0.12 | 4 |
| fs_cold_low | 1 pF | 32.4 | 381.568 | 0.08 / 0.09 | 0.08 / 0.09 | 4 |
| fs_cold_low | 4 pF | 10.3 | 452.660 | 0.06 / 0.06 | 0.06 / 0.07 | 4 |

The three cold crossings latch before the CLOCK fall as ss_cold does. C - D
is 180 to 450 mV at the fall, and read 1 goes wrong with 1 and 4 pF, so they
decide four reads in six right. At ff_hot_low, as at ff_hot, M3 is in triode
(margin m3 of -169 mV), about 2 % of the signal reaches the data lines with
4 pF, and the repeated read goes wrong. These misses are listed on
signoff/pending.

## Attempts at the offset

Each attempt ran the folded form's benches, biased by leesa_bias, and 30
Monte Carlo samples at tt and 10 at ss_cold (seeds 1000 on, the kit's
mismatch sections), 4 pF.

| attempt | command, commit | tt, +-64 uA | ss_cold, +-64 uA | reads |
|---|---|---|---|---|
| 1. the chosen form | `make frontend`, f261958 | 2 of 30 flip | none of 10 flips | as above |
| 2. input pair four times the area (8/0.6 um), for less latch mismatch | `leesa frontend --offset --forms folded --corners tt,ss_cold --sizes design/attempts/input_large.toml`, b24bf12 | 3 of 30 flip; sigma 11.0 uA of those | none of 10 flips | the repeated read fails at tt with 4 pF, and read 1 at ss_cold |
| 3. 3 ns from the word-line rise to the CLOCK fall, a change of the plan's timing | `leesa frontend --offset --forms folded --corners tt,ss_cold --tclk 3n`, e0a94b5 | 25 of 30 flip; mean 7.5, sigma 25.6, mean + 3 sigma 84.3 uA | none of 10 flips | read 1 fails at ss_cold with 4 pF |
| 4. the comparator form | `make frontend`, f261958 | 1 of 30 flips | none of 10 flips | reads at 4 pF wrong at six of the seven corners |

With 3 ns, 23 of the 30 samples at tt still lie beyond +-8 uA. The best
figure is attempt 3's, mean + 3 sigma of 84.3 uA at tt, about seventeen
times the 5 uA limit, and it needs a change of the plan's timing. No attempt
flips a sample at ss_cold, because there the amplifier latches before the
CLOCK fall. With the bench references of the first study, attempt 3 gave
65.3 uA at tt and 44.1 uA at ss_cold (commit d733d3c).

## What binds

Three constraints bind, and none yields to sizing within the plan.

The signal arrives too slowly. With 4 pF on the bitlines, 0.3 to 11 % of the
cell's current difference has reached the data lines at the CLOCK fall, 1 ns
after the word-line rise. The conveyor rings with the bitline capacitance at
w_n = gm / sqrt(C_A C_BL), which the review of the comparator form put near
3e8 rad/s at tt with about 8 uA per side (design review, conveyor-too-slow).
leesa_bias gives each side about 4 uA at tt, so gm and w_n are lower still.
Where the equalized amplifier holds still, its input resistance is 12 to
48 kOhm, so the little current that arrives makes 3 to 23 uV of C - D at
the fall for 5 uA, while the mismatch of the latch leaves millivolts.
Attempts 1 and 2 leave most samples beyond 64 uA. Attempt 3 gives the signal
three times as long and still has a sigma of 25.6 uA at tt, fifteen times the
1.7 uA that a 3-sigma offset of 5 uA allows. The ways out change the plan: a
preamplifier with gain between the data lines and the latch, within the
30 uA per column, a longer time before the CLOCK fall, fewer rows per
bitline, or sensing the bitline voltage.

The supply binds the read stack. The select switch, the load's saturation
voltage and the two PMOS source-gate drops of M1 and M3 need more than
VDD - 100 mV at ss_cold (load margin -157 mV) and at fs_cold_low (-147 mV),
and at ff_hot and ff_hot_low M3's source sits so low that M3 is in triode
(m3 -182 and -169 mV, with the data lines at 280 and 249 mV). With the lower
currents of leesa_bias the load margin is met at tt (53 mV), but the data
lines sit at 190 mV there, which leaves the sink 6 mV short. A wider M3
raises the first margin and lowers the second. The plan names the way out, a
well bias of M3 that lowers its threshold, and the data-line reference set
per corner inside M3's window. Neither is built.

The bias cell binds the cold corners. leesa_bias sets the bitline loads and
the sinks from one reference in a fixed ratio (10 U to 16 U), and its VBP
loop makes the small loads of C and D carry the difference. Where the
bitline loads run out of headroom (ss_cold and the cold crossings) the
conveyor delivers less than its share, the small loads make it up (5.7 uA at
ss_cold against 3.1 uA at tt), and the equalized amplifier latches before
the CLOCK fall. The VBP loop is proportional, so the data lines sit up to
64 mV off VDL, and VDL moves by 88 mV over the corners on its own rather than
being set per corner inside M3's window. Note also that the bench's
reference switches join the data lines to VDL, the loop's own reference, so
while EQ is low the loop sees no error and VDL follows the data lines. The
column's data-line reference needs a level of its own, or a buffered copy of
VDL.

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
