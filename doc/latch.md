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
| EN | out | not SCDS |
| EQ | out | low: the equalizers are on |
| VDD, VSS | supply | |

MDA and MDB, gated by C and D, are in series from node N to VSS. While both
outputs sit at the equalized level they hold N low, and SCDS, which is N
through the inverter MSP, MSN, is high. When one output falls the stack turns
off and MPI pulls N up, so SCDS falls and EN rises. MPI is biased from VBL,
so its current follows the reference current of leesa_bias. It is switched on
only while the amplifier senses, by MPC (gate CLOCK, on while CLOCK is low)
and MPE (gate Y, on while EQ is high). In the equalization state and between
accesses the stack carries no current, and the detector adds nothing to the
equalization current but leakage. MPF, gated by SCDS, joins MPI once SCDS
starts to fall, which makes the edge clean.

The trip is the level of the falling output at which the stack's current
drops to MPI's. It must lie at least 100 mV under the equalized level, so
that SCDS and EN stay put while C and D are equalized, and above the
data-line level, so that a read trips it. MPI is short (4/0.25 um), which
keeps its drain small on N, and the stack (1/0.3 um) is weak enough to put
the trip 117 to 199 mV under the equalized level at the seven corners.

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
   latch loads. P resets QL and EQ falls.
5. EQ low switches the pull-up off and MER on. C and D come back together,
   the stack discharges N, SCDS rises and EN falls, and DOUT holds.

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

From `make latch` and `make crossings` (latch part) at commit e9663dc,
2026-12-23, 63 runs and 239 CPU s for the seven corners. Every check passes
at every corner and crossing. The detector's delay runs from the falling
output leaving the equalized level by 10 mV to EN at VDD/2, and "under eq"
and "over DL" are the trip's distance under the equalized level and above
the data-line level, each the worse of C and D.

### Detector and timing cell, seven corners

| corner | C eq, V | C idle, V | DL, V | trip C, V | trip D, V | under eq, mV | over DL, mV | C to EN, ns | D to EN, ns | SCDS to EQ, ns | ATD to EQ, ns | eq state, nA | idle, nA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.561 | 0.650 | 0.190 | 0.404 | 0.400 | 157.3 | 210.3 | 1.01 | 1.21 | 0.41 | 0.25 | 10.6 | 0.8 |
| ss_hot | 0.569 | 0.618 | 0.214 | 0.371 | 0.365 | 198.6 | 150.7 | 1.48 | 1.81 | 0.66 | 0.39 | 18.2 | 4.7 |
| ss_cold | 0.606 | 0.626 | 0.114 | 0.454 | 0.456 | 150.0 | 340.1 | 2.08 | 2.41 | 0.74 | 0.40 | 7.6 | 0.0 |
| ff_hot | 0.503 | 0.866 | 0.279 | 0.348 | 0.330 | 155.0 | 50.8 | 0.98 | 1.21 | 0.28 | 0.19 | 156.6 | 177.0 |
| ff_cold | 0.533 | 0.742 | 0.175 | 0.415 | 0.411 | 117.2 | 235.7 | 0.75 | 0.87 | 0.26 | 0.17 | 8.2 | 1.3 |
| sf | 0.587 | 0.679 | 0.180 | 0.425 | 0.423 | 162.0 | 242.5 | 1.10 | 1.31 | 0.40 | 0.26 | 10.9 | 1.5 |
| fs | 0.533 | 0.619 | 0.198 | 0.384 | 0.378 | 149.5 | 180.5 | 0.95 | 1.13 | 0.43 | 0.25 | 11.0 | 0.9 |

### RS latch and EQ, seven corners

| corner | EN to DOUT rise, ns | EN to DOUT fall, ns | hold droop, mV | static, nA | EQ peak, 50 ps ramp, V | EQ peak, 10 us ramp, V | EQ at write start, V | EQ in write, mV |
|---|---|---|---|---|---|---|---|---|
| tt | 0.095 | 0.203 | 1.9 | 0.105 | 0.204 | 0.058 | 0.76 | 1.0 |
| ss_hot | 0.141 | 0.317 | 2.5 | 0.704 | 0.191 | 0.069 | 0.01 | 1.0 |
| ss_cold | 0.141 | 0.318 | 2.3 | 0.003 | 0.180 | 0.080 | 0.01 | 1.0 |
| ff_hot | 0.075 | 0.151 | 4.2 | 29.900 | 0.262 | 0.063 | 1.33 | 0.8 |
| ff_cold | 0.069 | 0.137 | 1.6 | 0.095 | 0.210 | 0.054 | 1.34 | 0.7 |
| sf | 0.095 | 0.200 | 1.9 | 0.207 | 0.226 | 0.097 | 0.72 | 1.0 |
| fs | 0.096 | 0.205 | 2.0 | 0.128 | 0.182 | 0.032 | 0.78 | 1.0 |

### Crossings

| corner | C eq, V | C idle, V | DL, V | trip C, V | trip D, V | under eq, mV | over DL, mV | C to EN, ns | D to EN, ns | SCDS to EQ, ns | ATD to EQ, ns | eq state, nA | idle, nA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 0.464 | 0.659 | 0.249 | 0.323 | 0.307 | 141.6 | 58.5 | 1.08 | 1.30 | 0.39 | 0.26 | 136.9 | 142.6 |
| ss_cold_high | 0.657 | 0.702 | 0.155 | 0.480 | 0.482 | 174.9 | 325.8 | 1.36 | 1.60 | 0.42 | 0.24 | 7.6 | 0.1 |
| sf_cold_low | 0.584 | 0.613 | 0.127 | 0.442 | 0.444 | 140.8 | 314.9 | 1.58 | 1.84 | 0.54 | 0.33 | 7.3 | 9.5 |
| fs_cold_low | 0.530 | 0.556 | 0.136 | 0.405 | 0.403 | 124.9 | 267.1 | 1.27 | 1.47 | 0.57 | 0.32 | 7.5 | 0.2 |

| corner | EN to DOUT rise, ns | EN to DOUT fall, ns | hold droop, mV | static, nA | EQ peak, 50 ps ramp, V | EQ peak, 10 us ramp, V | EQ at write start, V | EQ in write, mV |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 0.098 | 0.202 | 2.1 | 25.540 | 0.211 | 0.062 | 0.50 | 1.1 |
| ss_cold_high | 0.090 | 0.194 | 1.7 | 0.007 | 0.220 | 0.080 | 1.17 | 1.0 |
| sf_cold_low | 0.120 | 0.250 | 2.1 | 0.016 | 0.192 | 0.096 | 0.03 | 1.1 |
| fs_cold_low | 0.117 | 0.258 | 2.1 | 0.012 | 0.165 | 0.046 | 0.04 | 0.9 |

The two cells are not in the eq bench of `make bias`. An operating point of
the column with them can settle with the RS latch or the EQ latch halfway
between its states, which drew 38.66 uA at ff_cold in one such run, and a
nodeset did not move it (review of the latch and timing cells). Their share
of the equalization current is taken from rslatch_static.sp and
scdc_static.sp instead, whose latches are set by a nodeset and by a
transient: at most 30 nA and 157 nA, both at ff_hot.

## Second simulation of the trip

tests/test_latch.py sweeps C in DC over a deck of the stack, the pull-up
with its two switches on, and the SCDS inverter (trip_dc.sp) at tt. The DC
trip is 0.416 V against 0.404 V from the slow ramp of the whole cell
(`pytest tests/test_latch.py`, commit e9663dc with the deck taking MPI's
finger count, 2026-12-23). The test allows
20 mV, and a factor of 2 in MPI's current moves the trip by about 30 mV.

## What is not met

The detector is slow. From one output leaving the equalized level to EN
takes 0.75 ns at ff_cold and 2.41 ns at ss_cold, against 0.07 to 0.32 ns for
the latch. MPI must stay weaker than the stack at 100 mV under the
equalized level, so it carries about 2.5 uA at tt, and N takes most of a nanosecond to
reach the SCDS inverter's threshold. A stronger pull-up needs a wider stack,
which loads C and D. The forms tried on the way, in runs not kept in the
repository (a PMOS of fixed gate, the stack's own complement as a NAND
pull-up, MPI biased from VBP), were faster
at some corners, but each put the trip under 100 mV at the fast or the cold
corners, because their pull-up does not track the stack over temperature
and supply. The sense delay row (2 ns from the CLOCK fall to DOUT) will
carry this, and it is on signoff/pending.

The trip lies only 51 mV above the data-line level at ff_hot and 59 mV at
ff_hot_low. In the front-end study the data lines drifted up to 0.43 to
0.48 V over repeated reads at ff_hot, and the low output with them, which
is above this trip. Such a read would never trip the detector, so EQ would
stay high. The cure belongs to the data-line level, and the read bench of
leesa_column will show it.

ATD comes 0.2 ns before WE in the bench timing, and the set path is about as
fast, so EQ rises for a moment at the start of a write at some corners (to
1.34 V at ff_cold, 0.01 V at ss_cold). WE brings it back low within 0.5 ns
of the access's start, while CSB is falling. The conveyors' equalizers are
then off for a few hundred picoseconds with the column being selected. The
write-then-read case of the residual bench will show whether that matters.

The benches drive C and D from sources. How long EN stays high before MER
brings C and D back, and whether the latch loads in that time, depends on
the amplifier and the data lines, and is left to the read bench on
leesa_column.
