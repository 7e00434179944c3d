# RS latch, detector and timing cell

These two cells close the read path behind the amplifier. leesa_rslatch holds
the read data on DOUT, and leesa_scdc tells when the amplifier has decided.
It also makes EN, which loads the latch, and EQ, which switches the conveyors'
equalizers and the amplifier's C-D equalizer MER. Both cells take C and D
straight from leesa_csa. C and D sit at an equalized level of 0.46 to 0.66 V
while CLOCK is high and at 0.56 to 0.87 V between accesses, when EQ is low and
MER holds them together. After the CLOCK fall one of them rises to VDD and the
other falls to about the data-line level, 0.11 to 0.28 V.

## The RS latch

| port | direction | function |
|---|---|---|
| C, D | in | the amplifier's outputs |
| EN | in | high: the latch loads C and D |
| DOUT | out | the read data, C's sense (DOUT high after C went high) |
| VDD, VSS | supply | |

MP1, MN1, MP2 and MN2 are two cross-coupled inverters holding Q and QB. Each
side has a pull-down stack of an enable device gated by EN over an input
device gated by C (on Q) or D (on QB). The input devices sit at the bottom of
the stacks, so Q's swing does not couple back onto C and D through their
gate-drain capacitance. With EN low neither stack conducts, whatever level C
and D sit at, so the latch draws only leakage, and DOUT keeps the last read
while the amplifier equalizes. DOUT is Q through our own inverter MOP, MON.

## The detector and the timing cell

| port | direction | function |
|---|---|---|
| C, D | in | the amplifier's outputs |
| CLOCK | in | high: the amplifier equalizes |
| ATD | in | positive pulse at each access |
| WE | in | write enable |
| VBL | in | the bitline load's bias from leesa_bias |
| SCDS | out | high while C and D both sit near the equalized level |
| EN | out | high: the latch loads; nor(SCDS, Y), so low once EQ falls |
| EQ | out | low: the equalizers are on |
| VDD, VSS | supply | |

Two stacks join node N to VSS: MDA (gate C) over MDB (gate D), and MDC
(gate D) over MDD (gate C). While both outputs sit at the equalized level
they hold N low, and SCDS, which is N through the inverter MSP, MSN, is
high. When one output falls both stacks turn off and MPI pulls N up, so SCDS
falls and EN rises. The two stacks in opposite order give C and D the same
load in the schematic. The extracted cell loads C and D unequally. With one
stack, the step of N when the pull-up came on at the CLOCK fall reached C
and D unequally, through the upper device's gate-drain
capacitance, and set the amplifier's decision (see the review below). MPI is biased from VBL,
so its current follows the reference current of leesa_bias. It is switched on
only while the amplifier senses, by MPC (gate CLOCK, on while CLOCK is low)
and MPE (gate Y, on while EQ is high). In the equalization state and between
accesses the stack carries no current, and the detector adds nothing to the
equalization current but leakage. MPF, gated by SCDS, joins MPI once SCDS
starts to fall, which makes the edge clean.

The trip is the level of the falling output at which the stack's current
drops to MPI's. It must lie at least 100 mV under the equalized level, so
that SCDS and EN stay put while C and D are equalized, and above the
data-line level, so that a read trips it. MPI is short (two fingers of
2/0.25 um), which keeps its drain small on N, and the stacks (0.5/0.3 um
devices) are weak enough to put the trip 122 to 194 mV under the equalized
level at the seven corners.

EQ is a NOR latch. QL is nor(P, WE, QLB) and QLB is nor(SET, QL), and EQ is
driven from Y = not(WEB and (QL or SET)). SET is ATD and not WE, made by a
NAND of ATD and WEB and an inverter. P is a pulse on the falling edge of
SCDS, nor(SCDS, SDB, ATD), where SDB is SCDS through three slow inverters.
The sequence of an access is then:

1. ATD sets QL, and EQ rises through Y without waiting for the latch. The
   pull-up of N comes on once CLOCK is low again.
2. While ATD is high P is blocked, so an SCDS edge in the access pulse,
   while the amplifier still sits in its sensing state with MER off, cannot
   clear EQ.
3. CLOCK rises and the amplifier equalizes C and D. The pull-up is off.
4. CLOCK falls, the pull-up comes on, and the stack holds N low until one
   output leaves the equalized level. SCDS then falls, EN rises and the
   latch loads. P resets QL, Y rises, and EN and EQ fall.
5. EQ low switches the pull-up off and MER on. C and D come back together
   and the stacks discharge N, so SCDS rises. EN is already low, so the RS
   latch's two stacks never conduct together while C and D pass each other,
   and DOUT holds.

A write has no CLOCK pulse and no SCDS edge. WE high resets QL through MQ5,
keeps SET low, and takes Y high and EQ low directly. ATD comes 0.2 ns before
WE in the bench timing, so EQ can rise for a moment at the start of a write
(see below).

Two earlier forms were replaced after their benches failed. With SET made
as nor(ATDB, WE), SET rose with the supply during a 10 us VDD ramp at ss_cold
while ATDB lagged, and EQ came up high. The NAND keeps SET low whenever ATD
is low, but with EQ still driven from QLB the same ramp at ss_cold still left
EQ high. With the driver's input moved to Y, whose gates load QL, every ramp
at every corner and crossing leaves EQ low. We did not separate the two
causes further.

## Benches

`leesa latch` (and `make latch`) runs the benches of benches/latch at every
corner, and `make crossings` runs them at the crossings. For each corner it
first takes the amplifier's levels from an operating point of leesa_bias,
four leesa_colsel, leesa_csa and the two cells (levels.sp, on the bias
benches' column.inc): C and D in the equalization state, C and D between
accesses (CLOCK and EQ low), and the data-line level. The cell benches then
drive C and D from sources at those levels, with 62.5 ps edges. The low
sensed level is taken as the data-line level, where the lower output ends up
in a read, and the high one as VDD.

| deck | what it does | figures |
|---|---|---|
| rslatch_static.sp | EN low, one latch holding each value; C and D equalized, idle, and at the sensed levels | supply current, the worse latch |
| rslatch_delay.sp | DOUT loaded with 0, then EN rises with C high (DOUT rises) and again with D high (DOUT falls); 10 fF on DOUT | EN at VDD/2 to DOUT at VDD/2 |
| rslatch_hold.sp | after each value is loaded, C and D return to the idle level over 0.5 ns with EN falling halfway, then sit at the equalized and idle levels | DOUT's largest move from its rail |
| scdc_static.sp | the equalization state (ATD has set EQ, CLOCK high, C and D equalized) and the idle state (WE has reset EQ) | supply current over the last ns |
| scdc_trip.sp | ATD sets EQ with C and D idle, CLOCK high 1 to 3 ns with C and D equalized, then one output falls at 3.7 mV/ns; one cell for C and one for D | SCDS, EN and EQ while equalized; the trip |
| scdc_delay.sp | the same start, then one output steps to the data-line level; EN drives a leesa_rslatch and EQ 20 fF | 10 mV off the equalized level to EN at VDD/2; SCDS fall to EQ fall |
| scdc_eq.sp | VDD ramps in 50 ps and in 10 us, then a read, a read of the other value, a write and a read, 10 ns apart, with C and D standing in for the amplifier | EQ's peak in the ramp and at the first access; ATD to EQ and SCDS to EQ; EQ at each cycle's end; EQ while WE is high; DOUT |

The run fails if, at any corner, the trip lies less than 100 mV under the
equalized level or at or under the data-line level, if SCDS, EN or EQ leaves
its rail by more than a tenth of VDD while C and D are equalized, if an edge
of EN, EQ or DOUT is missing, if DOUT or EQ ends wrong, if EQ passes VDD/2 in a
power-up, if EQ leaves its low rail while WE is high, if DOUT moves by more
than a tenth of VDD while held, or if either cell draws more than 0.5 uA with
EN low or in the equalization state. tests/test_latch.py holds the cases
just past each of these, both orders of the trip and of the worst corner, a
missing figure, a garbled sizes file, the benches at tt and ss_cold, and a
planted wiring fault (MDB's gate on C), which the delay bench catches because
EN never rises when D leaves.

## Figures

From `make latch` and `make crossings` (latch part) at commit 07d1efe,
2026-12-23, 63 runs and 282 CPU s for the seven corners. Every check passes
at every corner and crossing. The detector's delay runs from the falling
output leaving the equalized level by 10 mV to EN at VDD/2, and "under eq"
and "over DL" are the trip's distance under the equalized level and above
the data-line level, each the worse of C and D.

### Detector and timing cell, seven corners

| corner | C eq, V | C idle, V | DL, V | trip C, V | trip D, V | under eq, mV | over DL, mV | C to EN, ns | D to EN, ns | SCDS to EQ, ns | ATD to EQ, ns | eq state, nA | idle, nA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.561 | 0.650 | 0.190 | 0.405 | 0.405 | 156.5 | 215.0 | 1.15 | 1.15 | 0.45 | 0.27 | 17.4 | 0.8 |
| ss_hot | 0.569 | 0.618 | 0.214 | 0.375 | 0.375 | 193.8 | 160.9 | 1.69 | 1.69 | 0.72 | 0.42 | 27.8 | 21.1 |
| ss_cold | 0.606 | 0.626 | 0.114 | 0.465 | 0.465 | 141.6 | 350.8 | 2.31 | 2.31 | 0.80 | 0.43 | 13.1 | 0.0 |
| ff_hot | 0.503 | 0.866 | 0.279 | 0.333 | 0.333 | 170.5 | 53.6 | 1.18 | 1.18 | 0.30 | 0.21 | 156.9 | 162.3 |
| ff_cold | 0.533 | 0.742 | 0.175 | 0.411 | 0.411 | 121.9 | 235.3 | 0.84 | 0.84 | 0.28 | 0.19 | 13.3 | 10.3 |
| sf | 0.587 | 0.679 | 0.180 | 0.430 | 0.430 | 156.7 | 249.8 | 1.24 | 1.24 | 0.43 | 0.27 | 17.7 | 1.4 |
| fs | 0.533 | 0.619 | 0.198 | 0.380 | 0.380 | 153.2 | 182.5 | 1.08 | 1.08 | 0.47 | 0.27 | 17.8 | 1.0 |

### RS latch and EQ, seven corners

| corner | EN to DOUT rise, ns | EN to DOUT fall, ns | hold droop, mV | static, nA | EQ peak, 50 ps ramp, V | EQ peak, 10 us ramp, V | EQ at write start, V | EQ in write, mV |
|---|---|---|---|---|---|---|---|---|
| tt | 0.095 | 0.203 | 1.9 | 0.105 | 0.229 | 0.064 | 0.48 | 0.9 |
| ss_hot | 0.141 | 0.317 | 2.5 | 0.704 | 0.200 | 0.072 | 0.00 | 1.0 |
| ss_cold | 0.141 | 0.318 | 2.3 | 0.003 | 0.247 | 0.118 | 0.00 | 0.8 |
| ff_hot | 0.075 | 0.151 | 4.2 | 29.900 | 0.282 | 0.065 | 1.31 | 0.8 |
| ff_cold | 0.069 | 0.137 | 1.6 | 0.095 | 0.249 | 0.070 | 1.34 | 0.6 |
| sf | 0.095 | 0.200 | 1.9 | 0.207 | 0.253 | 0.098 | 0.45 | 0.9 |
| fs | 0.096 | 0.205 | 2.0 | 0.128 | 0.206 | 0.038 | 0.51 | 0.8 |

### Crossings

| corner | C eq, V | C idle, V | DL, V | trip C, V | trip D, V | under eq, mV | over DL, mV | C to EN, ns | D to EN, ns | SCDS to EQ, ns | ATD to EQ, ns | eq state, nA | idle, nA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 0.464 | 0.659 | 0.249 | 0.308 | 0.308 | 155.9 | 59.6 | 1.28 | 1.28 | 0.42 | 0.28 | 148.2 | 137.6 |
| ss_cold_high | 0.657 | 0.702 | 0.155 | 0.492 | 0.492 | 165.4 | 337.0 | 1.51 | 1.51 | 0.46 | 0.25 | 7.6 | 9.3 |
| sf_cold_low | 0.584 | 0.613 | 0.127 | 0.449 | 0.449 | 134.9 | 322.2 | 1.76 | 1.76 | 0.58 | 0.36 | 12.9 | 0.2 |
| fs_cold_low | 0.530 | 0.556 | 0.136 | 0.404 | 0.404 | 125.9 | 268.0 | 1.42 | 1.42 | 0.62 | 0.34 | 13.0 | 0.2 |

| corner | EN to DOUT rise, ns | EN to DOUT fall, ns | hold droop, mV | static, nA | EQ peak, 50 ps ramp, V | EQ peak, 10 us ramp, V | EQ at write start, V | EQ in write, mV |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 0.098 | 0.202 | 2.1 | 25.540 | 0.229 | 0.064 | 0.28 | 1.0 |
| ss_cold_high | 0.090 | 0.194 | 1.7 | 0.007 | 0.252 | 0.117 | 0.86 | 0.9 |
| sf_cold_low | 0.120 | 0.250 | 2.1 | 0.016 | 0.243 | 0.108 | 0.01 | 1.0 |
| fs_cold_low | 0.117 | 0.258 | 2.1 | 0.012 | 0.219 | 0.071 | 0.01 | 0.8 |

The two cells are not in the eq bench of `make bias`. An operating point of
the column with them can settle with the RS latch or the EQ latch halfway
between its states, which drew 38.66 uA at ff_cold in one such run, and a
nodeset did not move it (review of the latch and timing cells). Their share
of the equalization current is taken from rslatch_static.sp and
scdc_static.sp instead, whose latches are set by a nodeset and by a
transient: at most 30 nA and 157 nA, both at ff_hot.

## Second simulation of the trip

tests/test_latch.py sweeps C in DC over a deck of the two stacks, the
pull-up with its two switches on, and the SCDS inverter (trip_dc.sp) at tt.
The DC trip is 0.420 V against 0.405 V from the slow ramp of the whole cell
(`pytest tests/test_latch.py`, commit 4cf8219, 2026-12-23). The test allows
20 mV, and a factor of 2 in MPI's current moves the trip by about 30 mV.

The delays have a second reading rather than a second simulation: the same
test file writes the waveforms of rslatch_delay.sp, scdc_delay.sp and
scdc_eq.sp at tt and finds the crossings again, which agree with the decks'
measures within 1 ps for both of the latch's edges, the detector, the SCDS
fall to EQ's fall and ATD to EQ's rise. That catches a swapped edge, node or
threshold, but not a model error, and no hand calculation of the delays was
made. The static currents, which are leakage, have no second figure.

## The column with both cells

The review of the two cells (see "Review of the latch and timing cells" in
the review table) ran them in a column deck of its own, which is not kept in
the repository: leesa_bias, four leesa_colsel, leesa_csa and both cells,
EQ from leesa_scdc on its real loads, 4 pF on every line, a 20 uA cell
current alternating between BL and BLB, the bench timing of the
specification, and the front-end study's data-line reference switches. It
ran the schematic netlists and alternated the cell, so it never read the same
value twice in a row. The same deck, run again with the netlist of commit
07d1efe, gave:

| corner | reads right of 6 | reads without EN | CLOCK fall to DOUT, ns | EN high, ns | lowest high node of the RS latch while EN is high, V |
|---|---|---|---|---|---|
| tt | 6 | 0 | 2.55 to 2.77 | 0.40 | 1.163 |
| ss_hot | 6 | 0 | 3.51 to 4.57 | 0.62 | 1.048 |
| ss_cold | 2 | 0 | 3.01 to 3.19 | 0.62 | 1.050 |
| ff_hot | 2 | 4 | 6.53 | 0.30 | 1.278 |
| ff_cold | 6 | 0 | 1.95 to 2.48 | 0.26 | 1.281 |
| sf | 6 | 0 | 2.69 to 3.17 | 0.39 to 0.40 | 1.166 |
| fs | 6 | 0 | 2.39 to 2.57 | 0.40 to 0.41 | 1.161 |
| ff_hot_low | 6 | 0 | 4.04 to 7.66 | 0.41 to 0.42 | 1.047 |
| ss_cold_high | 6 | 0 | 2.89 to 3.59 | 0.39 | 1.279 |
| sf_cold_low | 6 | 0 | 3.43 to 3.70 | 0.49 | 1.053 |
| fs_cold_low | 1 | 4 | 0.40 to 2.12 | 0.49 | 1.049 |

Before the change the deck read 3 of 6 right at tt, 1 at ss_hot and none
at ss_cold and ff_hot, and the high node of the RS latch sagged to 0.49 V
at ff_hot while EN overlapped MER. The misses left are the front end's: at
ss_cold the amplifier decides before the CLOCK fall, at ff_hot the data
lines sit so high that the lower output stays above the trip, and at
fs_cold_low the amplifier does not equalize C and D (below). The table does
not show two further misses. With leesa_scdc making EQ, a repeated read goes
wrong at tt at schematic level, and the column of extracted cells reads wrong
at tt, sf and ff_cold (see "Front end of the read path").

## What is not met

The detector is slow. From one output leaving the equalized level to EN
takes 0.84 ns at ff_cold and 2.31 ns at ss_cold, against 0.07 to 0.32 ns
for the latch, and in the column above the CLOCK fall to DOUT is 1.95 ns at
best and over 3 ns at the slow corners, against the 2 ns of the sense delay
row. MPI must stay weaker than the stacks 100 mV under the equalized level,
so it carries about 2.5 uA at tt, and N takes most of a nanosecond to reach
the SCDS inverter's threshold. A stronger pull-up needs wider stacks, which
load C and D. The forms tried on the way, in runs not kept in the
repository (a PMOS of fixed gate, the stack's own complement as a NAND
pull-up, MPI biased from VBP), were faster at some corners, but each put
the trip under 100 mV at the fast or the cold corners, because their
pull-up does not track the stack over temperature and supply.

The trip lies only 54 mV above the data-line level at ff_hot and 60 mV at
ff_hot_low, as the data line sits in the equalization state. In a read the
data lines sit higher at ff_hot (0.42 V at rest in the review's column),
the lower output stays above the trip, and the read never ends: EN does not
rise and EQ stays high. The cure belongs to the data-line level.

At fs_cold_low, and less so at ss_cold, the amplifier does not bring C and
D together. Started 20 mV apart, they end 194 mV apart in the equalization
state and 229 mV apart at rest after 30 ns at fs_cold_low (46 mV and
162 mV at ss_cold), where every other corner ends under 10 mV (review of the
latch and timing cells). The lower output then sits under the trip between
accesses, so SCDS stays low and EQ stays high from the second read on.

ATD comes 0.2 ns before WE in the bench timing, and the set path is about as
fast, so EQ rises for a moment at the start of a write at some corners (to
1.34 V at ff_cold, 0.00 V at ss_cold). WE brings it back low within 0.5 ns
of the access's start, while CSB is falling. The conveyors' equalizers are
then off for a few hundred picoseconds with the column being selected. The
write-then-read case of the residual bench will show whether that matters.
At ss_hot and ss_cold, ATD takes 0.42 to 0.43 ns to set EQ, so the
conveyors' equalizers are still on for about 0.2 ns after CSB falls and the
word line rises.
