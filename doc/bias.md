# Bias of the read path

leesa_bias makes every bias of one column from its own reference current U,
about 0.40 uA at tt. A beta multiplier sets U. MN1 and MN2 (eight fingers of
MN1's size) run in weak inversion at equal currents, so their gate-source
voltages differ by about n U_T ln 8, and that voltage sits across MR1 and MR2,
two long NMOS in triode with their gates at VDD. The PMOS mirror MP1, MP2
forces the equal currents. From PG the cell copies U into these branches:

| output | made by | feeds | current in the column at tt |
|---|---|---|---|
| VBN | NMOS diode MBN at 2 U, an eighth of a sink | the small and large data-line sinks of leesa_csa | 16 U per sink |
| VBL | PMOS diode MBL at 1.25 U, an eighth of a load, fed from VBN | the bitline loads of leesa_colsel, behind their CSB switches | 10 U per load |
| VDL | middle of a self-cascode (MVT over MVB) at 1 U | the common-level loop's reference | none |
| VREF | NMOS follower MFO from MVT's gate, with a 2 U sink | the column's data-line reference switches, on while EQ is low | none while the lines sit at VDL |
| VBP | PMOS diode MBP, a quarter of a small load, steered by the loop | the small and large loads of C and D in leesa_csa | 6 U per small load when DL sits at VDL |

The three current sources on each data line (the conveyor's bitline load, the
small load of C or D through the input device, and the sink) leave the data
lines' common level undefined, so the cell holds it with a loop. MCA1 and
MCA2 sense DL and DLB against VDL on MCB1 and MCB2, which are three times
wider, so that at balance a quarter of the 2 U tail flows in the sensed side.
MNA mirrors that current into MNO, which pulls on the VBP diode. When the
data lines rise, less current flows in the sensed side, VBP rises and the
small loads carry less. The loop's gain is set by the small loads' current
over n U_T, about 80 uS at tt, and its only slow node is the data lines' own
capacitance, so it needs no compensation. It settles in 0.1 to 0.4 us at
4 pF, far slower than a read.

The loop holds the lines' level at rest, and VREF restores it between reads.
A read leaves one data line pulled far down by the latched amplifier, and the
reference switches then join both lines to VREF. VDL itself cannot serve
there, because the self-cascode is a high-impedance node and the lines' 4 pF
would drag it. MFO runs at twice MVT's current density, so VREF sits within
5 mV of VDL (up to 5 mV under it, and 1 mV over it at ff_cold). At rest MFO
carries only the 2 U of its sink MFS. When a line comes back low, MFO's
gate-source voltage grows with the line's distance from VREF, and so does its
pull-up current. It pulls down only with MFS's 2 U, so it barely fights the
loop.

VDL is made to track the sink's saturation voltage. MVB, a narrow long device,
carries 1 U under MVT, so its drain settles near the knee of its output
characteristic. VDL follows the sink's V_DS,sat plus about 50 mV at the
corners where the conveyor leaves room for it (see "Data-line level" below).

The start-up cannot rest in the zero-current state. MSS, an NMOS copy of MN1
four times wider, holds node S low while the reference runs. With no current
in the reference, two weak PMOS (MSU1, MSU2) pull S high and MSK pulls PG
down until the mirror conducts. The pull-ups' gates sit on VBN, which stays
at VSS until the reference runs, so they draw 0.03 to 0.28 uA once it does,
about half of what they drew with their gates at VSS. MSK carries under 14 nA
at every corner once the reference runs (most at ff_hot).

| port | direction |
|---|---|
| DL, DLB | in: the data lines, sensed by the common-level loop |
| VBL, VBN, VBP | out: bias voltages |
| VDL | out: data-line level, the loop's reference |
| VREF | out: the data-line reference for the column's switches |
| VDD, VSS | supply |

## Benches

The benches are in benches/bias and run through `leesa bias`. Both decks
place leesa_bias, four leesa_colsel and leesa_csa as the column will, with
4 pF on each data line and on the selected pair of bitlines. Each cell has a
supply source of its own, so the deck prints each cell's share. The precharge
of the three unselected bitline pairs is a PMOS stand-in on its own supply,
because the precharge belongs to leesa_wdrv. No reference switch is in these
benches, since EQ is high.

| deck | measures |
|---|---|
| eq.sp | the equalization state (CLOCK high, column 0 selected, EQ high, word lines off): the current from VDD and each cell's share, U, the sink, load and small-load currents, the levels, the saturation voltages of the sink and M3, and MN1's gm and the triode devices' resistance for the hand calculation |
| hold.sp | the same circuit held for 40 us after a differential kick: the swing of DL - DLB |
| startup.sp | the same circuit from every node at 0, with every supply and every high input ramping from 0 to VDD in 50 ps or 10 us: U at the end of the run and the time from the ramp's start until U first reaches 90 % of that value |

A start-up run fails when U ends below half of the hand calculation at its
corner (which holds whatever state the reference is in), or more than 2 %
away from the operating point. Both runs go on for 4 us after the ramp ends.
A test copy of the cell with MSK's gate tied to VSS stays near zero at
ss_cold after both ramps and is caught (tests/test_bias.py). At tt and ff_hot
the same copy starts from leakage within about 1 us.

## Results

`make bias` (which runs `leesa bias --mc 30 --hold`) at commit 112c0f6 on
2026-12-23 made the corner figures below: 58 ngspice runs, 690 CPU seconds,
most of them in the hold runs. The crossings come from
`leesa bias --table design/crossings.toml --hold` at the same commit
(`make crossings` runs it outside CI). The same figures came from the run
without the hold bench at 2b04f55. Currents are in uA.

| corner | U | sink | load | small load | DL, V | VDL, V | VREF, V | VBP, V | t90, 50 ps ramp, ns | t90, 10 us ramp, us |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.401 | 7.18 | 4.06 | 3.12 | 0.190 | 0.199 | 0.197 | 0.658 | 78 | 9.28 |
| ss_hot | 0.267 | 5.36 | 2.58 | 2.78 | 0.214 | 0.246 | 0.241 | 0.540 | 587 | 9.43 |
| ss_cold | 0.359 | 7.78 | 2.08 | 5.71 | 0.114 | 0.178 | 0.176 | 0.412 | 100 | 9.46 |
| ff_hot | 0.412 | 6.64 | 5.09 | 1.54 | 0.279 | 0.236 | 0.234 | 0.951 | 286 | 8.99 |
| ff_cold | 0.556 | 8.62 | 6.18 | 2.44 | 0.176 | 0.158 | 0.159 | 0.837 | 40 | 9.03 |
| sf | 0.389 | 7.45 | 3.71 | 3.74 | 0.180 | 0.210 | 0.208 | 0.666 | 73 | 9.32 |
| fs | 0.412 | 6.86 | 4.37 | 2.49 | 0.198 | 0.188 | 0.186 | 0.656 | 86 | 9.24 |
| ff_hot_low | 0.343 | 5.46 | 4.05 | 1.40 | 0.249 | 0.216 | 0.211 | 0.718 | 323 | 9.20 |
| ss_cold_high | 0.473 | 10.35 | 3.94 | 6.41 | 0.155 | 0.199 | 0.199 | 0.641 | 60 | 9.27 |
| sf_cold_low | 0.391 | 7.79 | 3.18 | 4.60 | 0.127 | 0.170 | 0.168 | 0.510 | 73 | 9.41 |
| fs_cold_low | 0.422 | 6.98 | 3.40 | 3.58 | 0.136 | 0.150 | 0.148 | 0.486 | 78 | 9.34 |

Every run started and settled within 2 % of its operating point. U spreads
by 2.08 times over the seven corners (0.267 uA at ss_hot to 0.556 uA at
ff_cold) and by 1.38 times over the crossings. The spread is mostly
temperature, because the triode devices' mobility falls faster with
temperature than the PTAT voltage rises, and partly supply, because their
gates sit at VDD. Process alone moves U by under 10 % at 25 C.

The data lines settle more slowly than U, and at fs_cold_low they had not
settled 4 us after either ramp. There DL ended 8 and 10 mV above its level
at the operating point. At every other corner and crossing DL ended within
1 mV of it.

### Holding the equalization state

With EQ high, M5 and MER are off, so nothing equalizes A with B or C with D
while CLOCK stays high. `leesa bias --hold` (which `make bias` and
`make crossings` run) holds that state for 40 us after a differential kick of
1 uA for 100 ns, with steps of at most 0.5 ns, and prints the peak-to-peak
swing of DL - DLB over the last 20 us. At commit 112c0f6 on 2026-12-23 the
swing was 6.3 mV at ss_cold and 93.8 mV at fs_cold_low, a
lasting oscillation, and under 1 nV at every other corner and crossing. In a
read EQ is high for a few nanoseconds only, against a period near 1.4 us, so
a read does not see it. It stays on the pending list until its cause is
known.

### Hand calculation at tt

In weak inversion the voltage across the triode devices is n U_T ln 8. MN1's
gm/ID at the operating point gives n = 1.69 (gm = 9.26 uS at 0.401 uA), so
at 25 C that voltage is 1.69 x 25.7 mV x 2.08 = 90.1 mV. The two triode
devices' small-signal resistances add up to 203 kOhm, which gives
U = 0.443 uA against 0.401 uA simulated, 10 % high. The simulated voltage
across them is 78.6 mV, so most of the gap is the pair's moderate inversion
and MN2's body effect. tests/test_bias.py holds the ratio between 0.7 and
1.4.

### Mismatch at tt

From 30 Monte Carlo samples at tt (mos_tt_mismatch, seeds 2000 to 2029):

| figure | mean | sigma |
|---|---|---|
| U | 0.400 uA | 0.022 uA (5.5 %) |
| sink current | 7.17 uA | 0.52 uA (7.3 %) |
| bitline load current | 4.08 uA | 0.52 uA (12.7 %) |
| small load current | 3.10 uA | 0.53 uA |
| equalization current | 19.33 uA | 1.32 uA |
| DL - VDL | -6.4 mV | 12.2 mV |

The sink and load currents vary more than U, because MBN (0.5/1 um) and MNL
(0.31/1 um) are small. These errors are common to a whole column, not a
mismatch between its two sides. The loop keeps the data lines within about
12 mV (one sigma) of VDL.

## Equalization current

The current from VDD in the equalization state, and each cell's share, in uA:

| corner | total | bias | of it, pull-ups | colsel 0 | colsel 1 to 3 | csa | spare to 30 uA | spare to 25.5 uA |
|---|---|---|---|---|---|---|---|---|
| tt | 19.44 | 5.08 | 0.11 | 8.12 | 0.0002 | 6.24 | 10.56 | 6.06 |
| ss_hot | 14.21 | 3.48 | 0.05 | 5.16 | 0.0053 | 5.56 | 15.79 | 11.29 |
| ss_cold | 20.60 | 5.03 | 0.03 | 4.15 | 0.0000 | 11.42 | 9.40 | 4.90 |
| ff_hot | 18.52 | 5.14 | 0.21 | 10.18 | 0.0782 | 3.12 | 11.48 | 6.98 |
| ff_cold | 24.08 | 6.83 | 0.28 | 12.36 | 0.0000 | 4.88 | 5.92 | 1.42 |
| sf | 20.04 | 5.15 | 0.12 | 7.41 | 0.0006 | 7.48 | 9.96 | 5.46 |
| fs | 18.74 | 5.02 | 0.11 | 8.73 | 0.0000 | 4.98 | 11.26 | 6.76 |
| ff_hot_low | 15.23 | 4.22 | 0.12 | 8.10 | 0.0751 | 2.83 | 14.77 | 10.27 |
| ss_cold_high | 27.15 | 6.45 | 0.12 | 7.88 | 0.0000 | 12.82 | 2.85 | -1.65 |
| sf_cold_low | 20.88 | 5.30 | 0.07 | 6.37 | 0.0000 | 9.21 | 9.12 | 4.62 |
| fs_cold_low | 19.24 | 5.28 | 0.06 | 6.80 | 0.0000 | 7.15 | 10.76 | 6.26 |

The column meets 30 uA at every corner and crossing, and the sizer's aim of
85 % (25.5 uA) at every corner. The highest corner is ff_cold at 24.08 uA,
where U is highest. The one miss of the aim is the crossing ss_cold_high, by
1.65 uA, carried by leesa_csa's small loads (6.41 uA each), which make up for
a bitline load that gets too little headroom to carry its share. With
mismatch at tt the current is 19.33 uA with a sigma of 1.32 uA, so ff_cold
plus three sigma (scaled by U) comes to about 29.6 uA. The detector and the
timing cell are not built, so their current is not counted yet.

The row itself is judged by signoff once leesa_column exists. The sums here
are made at schematic level.

## Read signal with biased loads

The read signal is min(I_cell, I_load). The bitline load carries 2.08 uA
(ss_cold) to 6.18 uA (ff_cold), and the plan asks for both I_cell and I_load
above 1.5 times the 3-sigma offset. Against the offset limit of 5 uA that is
7.5 uA, which the load misses at every corner. Against the offset of the
front-end study it misses by far more. This stays on the pending list.

Where the cell draws more than the load, its bitline droops by
(I_cell - I_load) x t_WL / C_BL. With the word line high for 4.8 ns and 4 pF:

| corner | I_load | droop at 5 uA | droop at 20 uA |
|---|---|---|---|
| ff_cold | 6.18 uA | none | 16.6 mV |
| tt | 4.06 uA | 1.1 mV | 19.1 mV |
| ss_cold | 2.08 uA | 3.5 mV | 21.5 mV |

No bitcell is built yet, so its current at each corner is not known. The
study's 5 and 20 uA stand in for it.

## Data-line level

The data-line level must keep both the sink and the conveyor's M3 saturated
with 50 mV to spare: V_DS,sat(sink) + 50 mV <= V_DL <= V_A - V_SD,sat(M3) -
50 mV, each saturation voltage being the model's own at the operating point.
The same runs printed this window beside DL and VDL:

| corner | lowest DL, V | highest DL, V | VDL, V | DL, V |
|---|---|---|---|---|
| tt | 0.196 | 0.242 | 0.199 | 0.190 |
| ss_hot | 0.229 | 0.178 | 0.246 | 0.214 |
| ss_cold | 0.168 | 0.365 | 0.178 | 0.114 |
| ff_hot | 0.234 | 0.097 | 0.236 | 0.279 |
| ff_cold | 0.168 | 0.272 | 0.158 | 0.176 |
| sf | 0.197 | 0.207 | 0.210 | 0.180 |
| fs | 0.194 | 0.279 | 0.188 | 0.198 |
| ff_hot_low | 0.228 | 0.079 | 0.216 | 0.249 |
| ss_cold_high | 0.175 | 0.382 | 0.199 | 0.155 |
| sf_cold_low | 0.167 | 0.282 | 0.170 | 0.127 |
| fs_cold_low | 0.164 | 0.346 | 0.150 | 0.136 |

At the hot corners the window is empty, so no VDL could serve there. VDL
sits near the window's lower edge, so at those corners it is M3 that leaves
saturation. At the other corners VDL lies inside the window or within 10 mV
below it, but DL sits below VDL by the loop's error. At ss_cold the bitline
load gets too little headroom and carries 2.08 uA instead of about 3.6 uA, so
the small loads must carry the rest, the loop runs out of range and DL sits
64 mV below VDL. DL is inside the window only at ff_cold and fs. The misses
are on the pending list with the headroom rows.
