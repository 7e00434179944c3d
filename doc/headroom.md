# Supply headroom of the read stack

The read current passes in series through the bitline load, the conveyor's
M1, the select switch M3 and the amplifier's NMOS input diode. `leesa
headroom` measures each of the four drops on its own device at the read
current of the sizes file (5 uA), because in one DC solution the drops always
add up to VDD. The margin is VDD less the four drops, and it must be at least
100 mV. The same command runs leesa_colsel into leesa_csa with CLOCK high and
a 5 uA cell current, and judges the equalized level of C and D against the
detector's PMOS series devices (the level margin, also at least 100 mV).

These figures are for the hand sizes of design/sizes.toml, in the first form
of the amplifier. The front end is being redesigned, so they describe the
first build.

## Corners

From `make headroom` inside `bash .ci/run` at commit 84a63c8, 2026-12-23.

| corner | load V_sat | V_SG of M1 | V_SD of M3 | V_GS of input | margin | BL - BLB | C, D level | level margin |
|---|---|---|---|---|---|---|---|---|
| tt | 17.7 mV | 429.1 mV | 8.9 mV | 272.4 mV | 471.8 mV | 0.58 mV | 19.2 mV | 752.9 mV |
| ss_hot | 25.8 | 415.1 | 16.4 | 249.5 | 373.2 | 1.26 | 19.8 | 640.5 |
| ss_cold | 17.0 | 507.5 | 31.0 | 363.0 | 161.6 | 1.13 | 49.4 | 480.3 |
| ff_hot | 18.3 | 315.2 | 6.2 | 163.9 | 816.4 | 1.32 | 17.2 | 1031.8 |
| ff_cold | 12.6 | 414.1 | 4.9 | 277.5 | 610.9 | 0.31 | 16.4 | 885.9 |
| sf | 17.1 | 404.7 | 7.8 | 294.4 | 476.0 | 1.29 | 18.7 | 787.3 |
| fs | 18.1 | 452.5 | 10.3 | 251.7 | 467.4 | 0.22 | 20.1 | 715.5 |

The least margin is 161.6 mV at ss_cold, where the thresholds are highest.
At tt with no cell current, each device run at the stack's own side current
gives the drop that the stack shows across that device to 0.1 mV (load 85.5,
M1 559.7, M3 191.7 and input 363.1 mV, `headroom.xcheck.tt.*`). The stack then
draws 46.2 uA into leesa_colsel and 10.7 uA into leesa_csa.

## Crossings

The crossings that the seven corners leave out are in design/crossings.toml,
and `make crossings` runs the same check there, outside CI. From `make
crossings` at commit 2cbc48a, 2026-12-23, in 35 ngspice runs and 5.41 CPU-s:

| crossing | process | VDD | temperature | V_SD of M3 | margin | BL - BLB | level margin |
|---|---|---|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 125 C | 8.8 mV | 569.4 mV | 1.22 mV | 792.8 mV |
| ss_cold_high | ss | 1.32 V | -55 C | 7.5 | 429.5 | 0.42 | 747.5 |
| sf_cold_low | sf | 1.08 V | -55 C | 10.8 | 274.1 | 1.13 | 606.4 |
| fs_cold_low | fs | 1.08 V | -55 C | 19.3 | 261.0 | 0.39 | 532.0 |

Both margins hold at every crossing. Note that the check does not judge the
saturation of M3, which the folded input of the redesign must keep, and that
these loads are triode switches, so the current follows the corner.
