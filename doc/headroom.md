# Supply headroom of the read stack

The read current passes in series through the select switch and the bitline
load, the conveyor's M1 and M3, and the data line, where the amplifier's
sink holds it and the input device's source sits. `leesa headroom` takes one
DC solution of leesa_colsel and leesa_csa in the equalization state (the
front-end study's op.sp: CLOCK high, column selected, EQ high, no cell
current, VBP trimmed so that the data lines sit at 0.25 V) and reads each
device's drops and the PSP model's own saturation voltage. Every margin
counts its required spare, so 0 or more is met:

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

From `make headroom` at commit 9f3d94e, 2026-12-23, in 23 ngspice runs. The
margins are in mV, and the supply is the current from VDD without the bench's
bias references.

| corner | load | m1 | m3 | sink | input | upper | level | C level, mV | supply, uA |
|---|---|---|---|---|---|---|---|---|---|
| tt | -22.3 | 350.7 | 14.3 | 40.4 | 266.8 | 344.0 | 120.8 | 643.7 | 22.56 |
| ss_hot | -144.9 | 298.8 | -28.1 | -10.1 | 230.3 | 171.6 | 129.2 | 640.7 | 22.62 |
| ss_cold | -206.7 | 428.3 | 127.7 | 74.2 | 415.6 | 79.8 | 139.4 | 771.7 | 21.46 |
| ff_hot | 258.0 | 232.0 | -149.0 | -7.4 | 111.5 | 542.7 | 136.7 | 527.8 | 23.61 |
| ff_cold | 132.4 | 380.4 | 28.5 | 76.7 | 284.0 | 514.3 | 116.3 | 635.7 | 22.59 |
| sf | 26.5 | 327.5 | -16.0 | 41.0 | 293.8 | 324.6 | 115.0 | 668.4 | 22.31 |
| fs | -73.2 | 375.1 | 46.5 | 40.2 | 241.9 | 362.2 | 125.5 | 620.2 | 22.80 |

Only ff_cold meets every margin. The load is short wherever the thresholds
are high (slow PMOS, cold), because the two PMOS source-gate drops of M1 and
M3 take most of the supply, and M3 and the sink are short at the hot corners,
where M3's source sits lowest. At tt the devices alone carried what the DC
solution gave them to 0.001 uA (7.007 uA in the switch, load, M1 and M3,
11.278 uA in the sink, 4.271 uA in the input device and the small load).

## Crossings

The crossings that the seven corners leave out are in design/crossings.toml.
From `make crossings` at commit 9f3d94e, 2026-12-23, outside CI:

| crossing | load | m1 | m3 | sink | input | upper | level | C level, mV | supply, uA |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 51.1 | 201.3 | -149.2 | -8.7 | 113.8 | 295.4 | 138.5 | 529.6 | 23.59 |
| ss_cold_high | -56.7 | 472.1 | 148.4 | 76.2 | 396.3 | 405.8 | 109.9 | 742.3 | 21.49 |
| sf_cold_low | -116.6 | 371.6 | 56.1 | 75.3 | 370.3 | 180.9 | 114.6 | 718.8 | 21.75 |
| fs_cold_low | -184.8 | 411.4 | 107.0 | 74.1 | 326.6 | 183.3 | 136.3 | 683.8 | 22.27 |

The crossings miss as their nearest corners do. The level margin holds
everywhere. Why no sizing meets the load and M3 margins together is in
"Front end of the read path", under what binds.
