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

The folded form takes its bias from leesa_bias, the bias cell, and its
data-line reference switches take leesa_bias's VREF. With them the front end
decides every read right at all seven corners with 1 pF on the bitlines and
data lines, and at three of the seven with 4 pF. These reads are of the
schematic netlists. After extraction the column decides every read at tt, sf
and ff_cold the same way (D high), because the layout of leesa_csa couples D
more strongly than C to CLKB and NPR, so it reads wrong there too. No bench
of the project runs the extracted netlists yet. With 4 pF the repeated read
goes wrong at ss_hot, ss_cold, ff_hot and fs, and at ss_cold the amplifier
begins to latch while CLOCK is still high. Its offset is far outside the
specification. No form that we tried brings the offset within 5 uA or
decides every read right at 4 pF, so offset_3sigma, offset_3sigma_corners
and sense_delay stay on signoff/pending. The reasons are given under "What
binds" below.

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

All benches are ngspice decks in benches/frontend. Each form's include makes
its own bias, and VBP and the reference level VREF are outputs of the form.
In the folded form leesa_bias makes all of them, as it will in the column.
Its reference current U is about 0.40 uA at tt. VBN sets each data-line sink
to 16 U and VBL each bitline load to 10 U, the data-line level VDL comes
from a self-cascode, and VBP comes from a loop that compares the common
level of DL and DLB with VDL and sets the small loads of C and D to carry
the sinks' current less the conveyor's. VREF comes from an NMOS follower
(MFO) on the gate of VDL's generator, at twice that device's current
density, so VREF sits within a few millivolts of VDL, mostly under it, and
can only pull the data lines up. The loop runs in every deck, so the
transients see VBP move. The supply current of op.sp includes the bias
cell's own current, and op.sp prints the cell's share of it.

The baseline and comparator forms keep the bench references of the first
study: a PMOS diode of the load's size fed with i_load_ua for VBL, an NMOS
diode of the sink's size fed with i_sink_ua for VBN, a data-line level of
v_dl_v that is also their VREF, and VBP from a DC loop that holds DL at
v_dl_v in the equalization state and holds that value in the transients (all
in the [bias] table of the sizes file). Their supply figure leaves out the
bench references' current.

Three stand-ins take the place of cells that are not built yet:

- a data-line equalizer and reference, NMOS switches that join DL and DLB to
  each other and to the form's VREF while EQ is low (leesa_column);
- a bitline precharge and equalizer, PMOS switches of 10/0.13 um to the read
  level from the word-line fall to just before the next word-line rise
  (leesa_wdrv);
- EQ as a bench pulse, high from the access until 2.5 ns after the CLOCK fall
  (the timing cell lets it fall when the read is complete).

| deck | measures |
|---|---|
| op.sp | the equalization state (CLOCK high, column selected, EQ high, no cell current): VBP, DL, VDL and VREF, the current from VDD and the bias's share of it, and each device's drops and saturation voltage |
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
943655d on 2026-12-23: 366 ngspice runs, 357 CPU seconds. VBP is given only
for the forms whose loads of C and D hang from it. DL is the data-line level
in the equalization state, VDL the form's own data-line level and VREF the
level of the reference switches. The supply counts leesa_bias's own
current, whose share is in the bias column, and for the other two forms it
leaves out the bench references. Resistances are in kOhm, "right" counts the
reads decided right out of six (reads 1 to 3 at 5 uA and at 20 uA), and the
delay columns give reads 1 / 2. A delay of "-" means that |C - D| never
reached VDD/2 before EQ fell.

### folded (chosen)

| corner | VBP, V | DL, mV | VDL, mV | VREF, mV | R_BL high | R_BL low | R_DL high | R_DL low | supply, uA | bias, uA | margins, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.66 | 190 | 199 | 197 | 1.03 k | 0.39 k | 19.45 k | 33.89 k | 19.4 | 5.1 | input 248, load 53, m1 339, m3 52, sink -6, upper 447 |
| ss_hot | 0.54 | 214 | 246 | 241 | 1.34 k | 0.33 k | 29.24 k | 69.67 k | 14.2 | 3.5 | input 201, load -7, m1 273, m3 -36, sink -15, upper 284 |
| ss_cold | 0.41 | 114 | 178 | 176 | 2.31 k | 0.73 k | 0.01 k | 65.47 k | 20.6 | 5.0 | input 391, load -157, m1 424, m3 251, sink -54, upper 277 |
| ff_hot | 0.95 | 279 | 236 | 234 | 11.25 k | 7.50 k | 48.45 k | 34.49 k | 18.4 | 5.1 | input 70, load 307, m1 218, m3 -182, sink 45, upper 624 |
| ff_cold | 0.84 | 176 | 158 | 159 | 0.75 k | 0.19 k | 15.23 k | 22.25 k | 24.1 | 6.8 | input 262, load 156, m1 378, m3 96, sink 7, upper 643 |
| sf | 0.67 | 180 | 210 | 208 | 1.06 k | 0.38 k | 19.11 k | 32.53 k | 20.0 | 5.1 | input 283, load 116, m1 313, m3 27, sink -17, upper 411 |
| fs | 0.66 | 198 | 188 | 186 | 1.27 k | 0.40 k | 12.27 k | 35.25 k | 18.7 | 5.0 | input 214, load -11, m1 366, m3 81, sink 4, upper 488 |

With leesa_bias the front end runs on less current than with the bench
references. At tt each sink carries 7.2 uA and each bitline load 4.1 uA,
against 11.3 and 7.0 uA from the references of 12 and 8 uA in the run
before the bias cell (`make frontend` at commit 9f3d94e on 2026-12-23), and
the front end draws 19.4 uA from VDD including the bias cell's 5.1 uA. The
loop that sets VBP has a finite gain, so DL sits off VDL by -9 mV at tt,
-64 mV at ss_cold and +44 mV at ff_hot. VDL itself lies between 158 mV
(ff_cold) and 246 mV (ss_hot). VREF sits 1.4 to 5.4 mV under VDL at six
corners and 0.7 mV over it at ff_cold.

| corner | C | share at fall, % | 0.3 ns later, % | at DL, fall, % | at DL, 0.3 ns, % | C - D at fall, mV | A - B at start, mV | delay 5 uA, ns | delay 20 uA, ns | right, of 6 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 pF | 0.92 | 55.15 | 21.5 | 33.2 | 0.118 | 0.0000 | 0.63 / 0.63 | 0.52 / 0.53 | 6 |
| tt | 4 pF | -0.87 | 3.64 | 5.3 | 8.5 | 0.010 | 0.0001 | 0.85 / 0.85 | 0.75 / 0.76 | 6 |
| ss_hot | 1 pF | 0.28 | 3.70 | 8.2 | 13.4 | 0.033 | 0.0000 | 1.25 / 1.27 | 1.04 / 1.06 | 6 |
| ss_hot | 4 pF | -2.16 | 1.13 | 1.9 | 3.3 | 0.064 | 0.0008 | 1.24 / 1.23 | 1.30 / 1.30 | 4 |
| ss_cold | 1 pF | 2.72 | 66.95 | 14.8 | 23.2 | 0.514 | 0.0000 | 0.73 / 0.76 | 0.61 / 0.61 | 6 |
| ss_cold | 4 pF | -3.37 | 81.09 | 2.7 | 4.4 | 176.201 | 0.0008 | 0.16 / 0.15 | 0.16 / 0.16 | 4 |
| ff_hot | 1 pF | 0.03 | 5.39 | 3.3 | 4.4 | 0.001 | 0.0000 | 0.84 / 0.83 | 0.73 / 0.71 | 6 |
| ff_hot | 4 pF | -1.26 | 2.16 | 0.6 | 0.8 | 0.001 | 0.0001 | 0.90 / 0.89 | 0.89 / 0.88 | 4 |
| ff_cold | 1 pF | 0.65 | 756.92 | 43.4 | 62.0 | 0.088 | 0.0000 | 0.39 / 0.39 | 0.32 / 0.32 | 6 |
| ff_cold | 4 pF | 0.06 | 44.75 | 11.3 | 17.7 | 0.004 | 0.0000 | 0.55 / 0.55 | 0.47 / 0.47 | 6 |
| sf | 1 pF | 0.74 | 49.06 | 18.7 | 29.2 | 0.052 | 0.0000 | 0.63 / 0.63 | 0.52 / 0.52 | 6 |
| sf | 4 pF | -0.99 | 4.16 | 4.5 | 7.4 | 0.006 | 0.0001 | 0.82 / 0.82 | 0.75 / 0.76 | 6 |
| fs | 1 pF | 1.40 | 76.45 | 24.2 | 36.8 | 0.386 | 0.0000 | 0.61 / 0.62 | 0.50 / 0.51 | 6 |
| fs | 4 pF | -0.58 | 74.00 | 6.0 | 9.6 | 0.876 | 0.0001 | 0.61 / 0.62 | 0.70 / 0.72 | 5 |

The reads miss in two ways. At ss_hot, ff_hot and fs with 4 pF the repeated
read 3 goes wrong while reads 1 and 2 are right (at fs only with 5 uA). At
ff_hot only 0.6 % of the current difference has reached the data lines at
the fall with 4 pF, because M3 is deep in triode (margin m3 of -182 mV with
DL at 279 mV) and the conveyor's input resistance is 11.3 kOhm. At ss_cold
with 4 pF the amplifier has begun to latch while CLOCK is still high. C - D
is already 176 mV at the fall of read 2, and read 3 goes wrong. There the
bitline loads carry only 2.1 uA against the sinks' 7.8 uA, so the loop
lowers VBP until the small loads of C and D carry 5.7 uA. The input pair's
gm of 118 uS then matches the 113 uS of the small load and the equalizers,
and the differential resistance at the data lines with CLOCK high falls to
8 Ohm, the edge of latching. With 1 pF the same corner now holds until the
fall (C - D of 0.5 mV) and decides all six reads right.

| corner | range | samples | no flip | mean, uA | sigma, uA | mean + 3 sigma, uA |
|---|---|---|---|---|---|---|
| tt | +-8 uA | 30 | 29 | - | - | - |
| ss_cold | +-8 uA | 10 | 10 | - | - | - |
| tt | +-64 uA | 30 | 24 | 11.08 | 37.41 | 123.31 |
| ss_cold | +-64 uA | 10 | 10 | - | - | - |

Six of the 30 samples at tt flip within +-64 uA and one of them within
+-8 uA (at -7.4 uA). With six samples the mean and sigma say little, and
most samples still lie beyond 64 uA. At ss_cold no sample flips.

#### Against the run before VREF

Before VREF the reference switches joined the data lines to VDL itself, the
VBP loop's own reference (`make frontend` at commit f261958 on 2026-12-23).
The operating point barely moves, because the switches are off while EQ is
high. DL, VBP and the margins agree within 1 mV, the resistances within
0.21 kOhm at ff_hot and 0.02 kOhm elsewhere, and VDL spans the same 158 to
246 mV. The supply is 0.4 to 0.7 uA higher, all of it in the bias cell,
which now holds the follower and its sink and gates its start-up pull-ups by
VBN.

| corner | right 1 pF, before | now | right 4 pF, before | now | C - D at fall 4 pF, mV, before | now | delay 4 pF 5 uA read 1, ns, before | now |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 6 | 6 | 6 | 0.023 | 0.010 | 0.82 | 0.85 |
| ss_hot | 6 | 6 | 4 | 4 | 14.499 | 0.064 | 0.56 | 1.24 |
| ss_cold | 4 | 6 | 4 | 4 | 495.272 | 176.201 | 0.05 | 0.16 |
| ff_hot | 6 | 6 | 4 | 4 | 0.003 | 0.001 | 0.88 | 0.90 |
| ff_cold | 6 | 6 | 6 | 6 | 0.005 | 0.004 | 0.58 | 0.55 |
| sf | 6 | 6 | 6 | 6 | 0.005 | 0.006 | 0.80 | 0.82 |
| fs | 5 | 6 | 5 | 5 | 182.345 | 0.876 | 0.16 | 0.61 |

With VREF the 1 pF reads are right at every corner, where ss_cold and fs
missed before. The early latch that decided every read at ss_cold as one
from BLB is gone with 1 pF, and with 4 pF C - D at the fall drops from 495
to 176 mV, so read 1 is now right and the repeated read 3 goes wrong
instead. At ss_hot and fs the amplifier no longer drifts before the fall
with 4 pF (C - D of 0.06 and 0.9 mV against 14 and 182 mV), so their delays
are now those of a decision made on the signal, 1.23 to 1.30 ns at ss_hot
and 0.61 to 0.72 ns at fs. At tt, ff_cold and sf the delays moved by
-0.03 to +0.05 ns. At ss_hot with 1 pF they grew by 0.15 to 0.19 ns, and at
ff_hot with 1 pF they fell by 0.08 to 0.12 ns. At tt, 6 of 30 offset
samples flip within +-64 uA against 2 before, and 1 within +-8 uA against
none. At ss_cold still none flips.

### comparator

| corner | VBP, V | DL, mV | VDL, mV | VREF, mV | R_BL high | R_BL low | R_DL high | R_DL low | supply, uA | bias, uA | margins, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.62 | 250 | 250 | 250 | 0.98 k | 0.98 k | 8.76 k | 8.76 k | 22.6 | - | input 267, load -22, m1 351, m3 14, sink 40, upper 344 |
| ss_hot | 0.47 | 249 | 250 | 250 | 1.21 k | 1.21 k | 10.48 k | 10.48 k | 22.6 | - | input 230, load -145, m1 299, m3 -28, sink -10, upper 172 |
| ss_cold | 0.36 | 248 | 250 | 250 | 1.41 k | 1.41 k | 5.40 k | 5.40 k | 21.5 | - | input 416, load -207, m1 428, m3 128, sink 74, upper 80 |
| ff_hot | 0.84 | 252 | 250 | 250 | 2.16 k | 2.16 k | 6.63 k | 6.62 k | 23.6 | - | input 112, load 258, m1 232, m3 -149, sink -7, upper 543 |
| ff_cold | 0.79 | 251 | 250 | 250 | 0.77 k | 0.77 k | 7.98 k | 7.98 k | 22.6 | - | input 284, load 132, m1 380, m3 29, sink 77, upper 514 |
| sf | 0.66 | 251 | 250 | 250 | 0.73 k | 0.73 k | 12.40 k | 12.40 k | 22.3 | - | input 294, load 26, m1 328, m3 -16, sink 41, upper 325 |
| fs | 0.59 | 250 | 250 | 250 | 1.26 k | 1.26 k | 3.29 k | 3.29 k | 22.8 | - | input 242, load -73, m1 375, m3 46, sink 40, upper 362 |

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
The signal sits on P - Q. Its figures equal those of the run before VREF,
since its circuit and bench references are unchanged and its VREF is its
bench level VDL.

| corner | range | samples | no flip |
|---|---|---|---|
| tt | +-8 uA | 30 | 30 |
| ss_cold | +-8 uA | 10 | 10 |
| tt | +-64 uA | 30 | 29 |
| ss_cold | +-64 uA | 10 | 10 |

### baseline

| corner | VBP, V | DL, mV | VDL, mV | VREF, mV | R_BL high | R_BL low | R_DL high | R_DL low | supply, uA | bias, uA | margins, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | - | 363 | 250 | 250 | 0.23 k | 0.23 k | 7.00 k | 7.00 k | 56.9 | - | load -100, m1 367, m3 -56 |
| ss_hot | - | 320 | 250 | 250 | 0.51 k | 0.51 k | 13.64 k | 13.64 k | 32.4 | - | load -100, m1 304, m3 -75 |
| ss_cold | - | 376 | 250 | 250 | 0.41 k | 0.41 k | 12.07 k | 12.07 k | 22.8 | - | load -100, m1 415, m3 -12 |
| ff_hot | - | 356 | 250 | 250 | 0.53 k | 0.53 k | 6.49 k | 6.49 k | 101.7 | - | load -100, m1 292, m3 -135 |
| ff_cold | - | 394 | 250 | 250 | 0.13 k | 0.13 k | 3.56 k | 3.56 k | 110.9 | - | load -100, m1 398, m3 -60 |
| sf | - | 397 | 250 | 250 | 0.52 k | 0.52 k | 6.93 k | 6.93 k | 64.8 | - | load -100, m1 351, m3 -105 |
| fs | - | 330 | 250 | 250 | 0.09 k | 0.09 k | 7.45 k | 7.45 k | 49.6 | - | load -100, m1 382, m3 -8 |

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
| differential, DL/DLB | 19446 Ohm | 21551 Ohm |
| differential, BL/BLB | 1031 Ohm | 1088 Ohm |

The figures come from the `make frontend` run above. At ff_hot the bitline
formula gives -15213 Ohm against 11247 Ohm measured, because M3 is in triode
there (margin m3 of -182 mV) and its gds is no longer small. At ss_cold the
equalizer no longer makes R_load small. G - gm + gds is near 0, and both the
formula and the AC run give 8 to 9 Ohm at the data lines.

## Time before the CLOCK fall

The plan asks for the share that has arrived 1, 2 and 3 ns after the
word-line rise, and judges the rows at 1 ns. `leesa frontend --forms folded
--tclk 2n` and `--tclk 3n` at commit 943655d on 2026-12-23 (42 ngspice runs
each, 50 and 55 CPU seconds) repeated the folded form's benches with the
CLOCK fall moved. With 4 pF and 5 uA the table gives the share at the data
lines at the fall (read 1), C - D at the fall (read 2, mV), and the reads
decided right out of six (5 and 20 uA):

| corner | 1 ns: share, % | C - D | right | 2 ns: share, % | C - D | right | 3 ns: share, % | C - D | right |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.3 | 0.010 | 6 | 18.1 | 0.079 | 6 | 34.0 | 0.246 | 6 |
| ss_hot | 1.9 | 0.064 | 4 | 7.4 | 0.129 | 5 | 15.3 | 0.242 | 5 |
| ss_cold | 2.7 | 176.201 | 4 | 9.9 | 149.680 | 4 | 20.2 | 145.614 | 4 |
| ff_hot | 0.6 | 0.001 | 4 | 1.3 | 0.001 | 4 | 2.2 | 0.002 | 5 |
| ff_cold | 11.3 | 0.004 | 6 | 34.5 | 0.038 | 6 | 57.9 | 0.122 | 6 |
| sf | 4.5 | 0.006 | 6 | 15.9 | 0.035 | 6 | 30.5 | 0.101 | 6 |
| fs | 6.0 | 0.876 | 5 | 20.0 | 1.083 | 6 | 36.6 | 1.693 | 6 |

The 1 ns columns are those of the tables above. More time helps where the
equalized amplifier holds still. At tt, ff_cold and sf the share grows to
30 to 58 % at 3 ns, while C - D at the fall stays below 0.3 mV, and all six
reads stay right. With VREF ss_hot and fs hold still as well, and there the
longer wait mends one repeated read (ss_hot 5 of 6 at 2 and 3 ns, fs 6 of
6). At ss_cold the amplifier has begun to latch by the fall at every wait
(C - D of 146 to 176 mV), and the repeated read stays wrong. At ff_hot no
more than 2.2 % of the signal arrives even at 3 ns, where it decides five
reads of six. Before VREF (the same
commands at commit e0a94b5 on 2026-12-23) ss_hot, ss_cold and fs drifted
into a latch while CLOCK was high, so there a longer wait made C - D at the
fall larger without making the reads right.

## Crossings

`make crossings` at commit 943655d on 2026-12-23 ran the headroom check and
the folded form's operating point, resistances and reads at the four
crossings (30 ngspice runs and 35 CPU seconds for the front end). Its
headroom check passed with every miss on the pending list.

| corner | VBP, V | DL, mV | VDL, mV | VREF, mV | R_BL high | R_BL low | R_DL high | R_DL low | supply, uA | bias, uA | margins, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 0.72 | 249 | 216 | 211 | 8.86 k | 8.59 k | 52.46 k | 41.29 k | 15.2 | 4.2 | input 62, load 137, m1 182, m3 -169, sink 20, upper 426 |
| ss_cold_high | 0.64 | 155 | 199 | 199 | 1.45 k | 0.62 k | 5.11 k | 33.12 k | 27.2 | 6.5 | input 399, load 5, m1 464, m3 227, sink -20, upper 459 |
| sf_cold_low | 0.51 | 127 | 170 | 168 | 1.50 k | 0.49 k | 12.11 k | 47.91 k | 20.9 | 5.3 | input 358, load -35, m1 360, m3 154, sink -40, upper 315 |
| fs_cold_low | 0.49 | 136 | 150 | 148 | 3.25 k | 0.22 k | 50.12 k | 59.20 k | 19.2 | 5.3 | input 295, load -147, m1 408, m3 210, sink -28, upper 385 |

| corner | C | at DL, fall, % | C - D at fall, mV | delay 5 uA, ns | delay 20 uA, ns | right, of 6 |
|---|---|---|---|---|---|---|
| ff_hot_low | 1 pF | 10.8 | 0.012 | 0.90 / 0.90 | 0.75 / 0.75 | 6 |
| ff_hot_low | 4 pF | 2.6 | 0.008 | 0.99 / 0.99 | 1.00 / 1.00 | 5 |
| ss_cold_high | 1 pF | 32.4 | 0.785 | 0.45 / 0.45 | 0.36 / 0.36 | 6 |
| ss_cold_high | 4 pF | 8.0 | 0.125 | 0.62 / 0.63 | 0.55 / 0.56 | 6 |
| sf_cold_low | 1 pF | 22.1 | 0.164 | 0.66 / 0.66 | 0.53 / 0.54 | 6 |
| sf_cold_low | 4 pF | 5.3 | 0.021 | 0.87 / 0.87 | 0.79 / 0.79 | 6 |
| fs_cold_low | 1 pF | 33.2 | 230.872 | 0.14 / 0.14 | 0.14 / 0.14 | 4 |
| fs_cold_low | 4 pF | 10.7 | 307.730 | 0.09 / 0.10 | 0.10 / 0.11 | 4 |

With VREF ss_cold_high and sf_cold_low hold until the CLOCK fall and decide
all six reads right with 1 and 4 pF, where they latched early and decided
four before VREF (`make crossings` at commit e4fd5a5 on 2026-12-23).
fs_cold_low still latches while CLOCK is high. C - D is 231 and 308 mV at
the fall, and read 1 goes wrong with 1 and 4 pF, so it decides four reads in
six right. At ff_hot_low, as at ff_hot, M3 is in triode (margin m3 of
-169 mV), 2.6 % of the signal reaches the data lines with 4 pF, and the
repeated read goes wrong with 5 uA. These misses are listed on
signoff/pending.

## Attempts at the offset

Each attempt ran the folded form's benches, biased by leesa_bias, and 30
Monte Carlo samples at tt and 10 at ss_cold (seeds 1000 on, the kit's
mismatch sections), 4 pF.

| attempt | command, commit | tt, +-64 uA | ss_cold, +-64 uA | reads |
|---|---|---|---|---|
| 1. the chosen form | `make frontend`, 943655d | 6 of 30 flip; mean 11.1, sigma 37.4, mean + 3 sigma 123.3 uA | none of 10 flips | as above |
| 2. input pair four times the area (8/0.6 um), for less latch mismatch, before VREF | `leesa frontend --offset --forms folded --corners tt,ss_cold --sizes design/attempts/input_large.toml`, b24bf12 | 3 of 30 flip; sigma 11.0 uA of those | none of 10 flips | the repeated read fails at tt with 4 pF, and read 1 at ss_cold |
| 3. 3 ns from the word-line rise to the CLOCK fall, a change of the plan's timing | `leesa frontend --offset --forms folded --corners tt,ss_cold --tclk 3n`, 943655d | 29 of 30 flip; mean 3.3, sigma 25.6, mean + 3 sigma 80.2 uA | 2 of 10 flip (5.6 and -52.7 uA) | read 3 fails at ss_cold with 4 pF and with 1 pF at 5 uA |
| 4. the comparator form | `make frontend`, 943655d | 1 of 30 flips | none of 10 flips | reads at 4 pF wrong at six of the seven corners |

Attempt 2 ran before VREF. Its sizes file has no tables of the follower, so
it does not load at this commit and was not repeated. With 3 ns, 19 of the
30 samples at tt still lie beyond +-8 uA, and the 11 within give a mean of
-0.2 uA and a sigma of 6.1 uA. The best figure is attempt 3's,
mean + 3 sigma of 80.2 uA at tt, sixteen times the 5 uA limit, and it needs
a change of the plan's timing. Before VREF attempt 3 gave 84.3 uA at tt with
25 of 30 samples flipping, and no flip at ss_cold (the same command at
commit e0a94b5 on 2026-12-23). With the bench references of the first study
it gave 65.3 uA at tt and 44.1 uA at ss_cold (commit d733d3c). Within the
plan's timing no attempt flips a sample at ss_cold.

## What binds

Three constraints bind, and none yields to sizing within the plan.

The signal arrives too slowly. With 4 pF on the bitlines, 0.6 to 11 % of the
cell's current difference has reached the data lines at the CLOCK fall, 1 ns
after the word-line rise. The conveyor rings with the bitline capacitance at
w_n = gm / sqrt(C_A C_BL), which the review of the comparator form put near
3e8 rad/s at tt with about 8 uA per side (design review, conveyor-too-slow).
leesa_bias gives each side about 4 uA at tt, so gm and w_n are lower still.
At tt, ff_hot, ff_cold and sf the equalized amplifier's input resistance
is 15 to 48 kOhm, so the little current that arrives makes 1 to 10 uV of
C - D at the fall for 5 uA, while the mismatch of the latch leaves
millivolts. Attempts 1 and 2 leave most samples beyond 64 uA.
Attempt 3 gives the signal three times as long and still has a sigma of
25.6 uA at tt, fifteen times the 1.7 uA that a 3-sigma offset of 5 uA
allows. The ways out change the plan: a preamplifier with gain between the
data lines and the latch, within the 30 uA per column, a longer time before
the CLOCK fall, fewer rows per bitline, or sensing the bitline voltage.

The supply binds the read stack. The select switch, the load's saturation
voltage and the two PMOS source-gate drops of M1 and M3 need more than
VDD - 100 mV at ss_cold (load margin -157 mV) and at fs_cold_low (-147 mV),
and at ff_hot and ff_hot_low M3's source sits so low that M3 is in triode
(m3 -182 and -169 mV, with the data lines at 279 and 249 mV). With the lower
currents of leesa_bias the load margin is met at tt (53 mV), but the data
lines sit at 190 mV there, which leaves the sink 6 mV short. A wider M3
raises the first margin and lowers the second. The plan names the way out, a
well bias of M3 that lowers its threshold, and the data-line reference set
per corner inside M3's window. Neither is built.

The bias cell binds the cold corners. leesa_bias sets the bitline loads and
the sinks from one reference in a fixed ratio (10 U to 16 U), and its VBP
loop makes the small loads of C and D carry the difference. Where the
bitline loads run out of headroom (ss_cold and the cold crossings) the
conveyor delivers less than its share, and the small loads make it up
(5.7 uA at ss_cold against 3.1 uA at tt). The equalized amplifier then sits
at the edge of latching, and it latches before the CLOCK fall at ss_cold
with 4 pF and at fs_cold_low with 1 and 4 pF. The VBP loop is proportional,
so the data lines sit up to 64 mV off VDL, and VDL moves by 88 mV over the
corners on its own rather than being set per corner inside M3's window. The
reference switches now join the data lines to VREF, a follower copy of VDL,
and no longer to VDL, the loop's own reference. Before VREF the loop saw no
error while EQ was low, and VDL followed the data lines.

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
