# Supply headroom of the read stack

The read current passes in series through the select switch and the bitline
load, the conveyor's M1 and M3, and the data line, where the amplifier's
sink holds it and the input device's source sits. `leesa headroom` takes one
DC solution of leesa_colsel and leesa_csa in the equalization state (the
front-end study's op.sp: CLOCK high, column selected, EQ high, no cell
current) and reads each device's drops and the PSP model's own saturation
voltage. The bias comes from leesa_bias, so the currents and the data-line
level are those of the bias cell at each corner. Its VBP loop holds the
common level of DL and DLB near its own level VDL. The data-line reference
switches, off in this state, hang on VREF, an NMOS follower copy of VDL in
leesa_bias. Every margin counts its required spare, so 0 or more is met:

| margin | condition |
|---|---|
| load | V_SD(switch) + V_SD,sat(load) + V_SG(M1) + V_SG(M3) <= VDD - 100 mV |
| m1 | V_SD(M1) >= V_SD,sat(M1) |
| m3 | V_A - V_DL >= V_SD,sat(M3) + 50 mV |
| sink | V_DL >= V_DS,sat(sink) + 50 mV |
| input | V_DS(MIL) >= V_DS,sat(MIL) |
| upper | V_SD(MLL) >= V_SD,sat(MLL) |
| level | V(C) >= V_GS(1 uA) of the detector's NMOS series device + 100 mV |

A corner whose misses are listed as `todo:headroom:CORNER` on
signoff/pending is a known miss, and the check fails on any other miss and on
a listed corner that no longer misses. At tt each device is run alone at the
terminal voltages that the DC solution gave it, and must carry the same
current within 1 %; a probe on the wrong device or with the wrong sense fails
there.

## Corners

From `make headroom` at commit 943655d, 2026-12-23, in 22 ngspice runs,
except the level column, which is from `leesa headroom` at commit 07d1efe
(2026-12-23), after the detector's series devices became 0.5/0.3 um in place
of 1/0.13 um; every other figure of that run agrees with the table. The
margins are in mV. DL is the data-line level, VDL the bias cell's own
data-line level and VREF the level of the reference switches. The supply is
the current from VDD, leesa_bias's own current included, with the bias
cell's share in the last column.

| corner | load | m1 | m3 | sink | input | upper | level | DL, mV | VDL, mV | VREF, mV | C level, mV | supply, uA | bias, uA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 53.0 | 338.7 | 52.3 | -5.6 | 248.5 | 447.2 | 99.0 | 190.1 | 199.2 | 197.3 | 561.5 | 19.44 | 5.08 |
| ss_hot | -7.5 | 272.7 | -36.2 | -14.8 | 201.1 | 284.1 | 113.5 | 214.4 | 246.3 | 240.9 | 569.1 | 14.20 | 3.48 |
| ss_cold | -156.7 | 424.3 | 250.7 | -53.9 | 390.9 | 276.7 | 33.6 | 113.9 | 178.2 | 175.9 | 606.3 | 20.60 | 5.03 |
| ff_hot | 306.9 | 217.8 | -182.3 | 45.3 | 70.4 | 623.8 | 169.4 | 279.3 | 235.6 | 234.2 | 503.4 | 18.45 | 5.14 |
| ff_cold | 156.3 | 377.8 | 96.3 | 7.3 | 261.9 | 643.4 | 80.1 | 175.5 | 158.3 | 159.0 | 532.7 | 24.08 | 6.83 |
| sf | 115.8 | 312.7 | 27.0 | -16.6 | 283.3 | 411.1 | 93.5 | 180.4 | 209.9 | 207.7 | 587.0 | 20.04 | 5.15 |
| fs | -10.6 | 365.6 | 80.9 | 3.9 | 214.2 | 487.6 | 100.5 | 197.7 | 187.9 | 186.4 | 533.4 | 18.74 | 5.02 |

Only ff_cold meets every margin. The margins are those of the run before
VREF (`make headroom` at commit e4fd5a5, 2026-12-23) within 0.9 mV, since
the reference switches are off in this state, and the supply is 0.4 to
0.7 uA higher, all of it in the bias cell, which now holds the follower and
its sink and gates its start-up pull-ups by VBN. VREF sits 1.4 to 5.4 mV
under VDL, and 0.7 mV over it at ff_cold.

leesa_bias sets lower currents than the bench references of the run before
the bias cell did. At tt a bitline load carries 4.1 uA and a sink 7.2 uA,
against 7.0 and 11.3 uA in `make headroom` at commit 9f3d94e (2026-12-23),
so the load margin is now met at tt as well. The data lines sit lower too
(114 to 279 mV, where the bench loop held 250 mV), which costs the sink its
spare at tt, ss_hot, ss_cold and sf. The load is still short where the
thresholds are high (slow PMOS, cold), because the two PMOS source-gate
drops of M1 and M3 take most of the supply. M3 is short at the hot corners,
where the data lines sit highest and M3's source lowest. At ss_cold the
small loads of C and D carry the current that the starved bitline loads
cannot. The level check passes everywhere with the detector's present series
devices, whose lower threshold at L = 0.3 um leaves 33.6 mV of spare at
ss_cold.
At tt the devices alone carried what the DC solution gave them to 0.001 uA
(4.058 uA in the switch, load, M1 and M3, 7.180 uA in the sink, 3.122 uA in
the input device and the small load).

## Crossings

The crossings that the seven corners leave out are in design/crossings.toml.
From `make crossings` at commit 943655d, 2026-12-23, outside CI, with the level
column from `leesa headroom --table design/crossings.toml` at commit 07d1efe:

| crossing | load | m1 | m3 | sink | input | upper | level | DL, mV | VDL, mV | VREF, mV | C level, mV | supply, uA | bias, uA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 137.1 | 182.3 | -169.2 | 20.4 | 62.4 | 426.3 | 130.1 | 248.6 | 215.9 | 211.2 | 464.1 | 15.16 | 4.22 |
| ss_cold_high | 5.3 | 463.9 | 227.0 | -20.5 | 398.9 | 458.6 | 84.4 | 154.7 | 199.2 | 198.8 | 657.1 | 27.15 | 6.45 |
| sf_cold_low | -35.4 | 359.9 | 154.5 | -40.2 | 357.5 | 314.7 | 41.9 | 127.2 | 170.5 | 168.4 | 584.3 | 20.88 | 5.30 |
| fs_cold_low | -146.8 | 408.2 | 209.9 | -28.0 | 295.2 | 385.2 | 47.4 | 135.9 | 149.7 | 148.2 | 529.8 | 19.24 | 5.28 |

The crossings miss as their nearest corners do, with margins within 0.6 mV
of `make crossings` at commit e4fd5a5 (2026-12-23), and VREF 0.4 to 4.7 mV
under VDL. The level margin is met at every crossing, 41.9 mV at
sf_cold_low the least. Why no sizing meets the load and M3 margins together is in
"Front end of the read path", under what binds.
