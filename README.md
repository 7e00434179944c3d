# LEESA

LEESA sizes current-mode SRAM read paths on the IHP SG13G2 kit, with the 1.2 V
devices sg13_lv_nmos and sg13_lv_pmos. It is proved on one design: the read
path of Wang and Liu, "A Low Power Current Sensing Scheme for CMOS SRAM"
(1996 IEEE International Workshop on Memory Technology, Design and Testing),
rebuilt as our own 130 nm design, laid out, and signed off after extraction.

The sizes file (design/sizes.toml) is the design. The netlists and layouts are
generated from it, so a resize never breaks LVS. The specification table is
signoff/leesa.limits.toml, a locked copy that nothing in the project restates.

## What is built

- leesa_colsel: one bitline pair's conveyor column selector (current-source
  bitline loads behind select switches on CSB, conveyor M1 to M4, equalizer
  M5), sized by hand, laid out with the SG13_dev PCells.
- leesa_csa: the split-load current sense amplifier in its folded form (NMOS
  sinks on the data lines, a cross-coupled NMOS input pair whose drains are
  the latch nodes C and D, PMOS loads, the large sinks and loads switched in
  while sensing, C-D equalizers), sized by hand and laid out.
- leesa_bias: the column's bias cell (a beta multiplier with its start-up,
  the sink and load biases, the data-line level VDL, and a loop that holds
  the data lines' common level through the loads of C and D), sized by hand
  and laid out, with its start-up, equalization-current and Monte Carlo
  benches and its report in doc/bias.md (`make bias`).
- leesa_rslatch: the clock-controlled RS latch that reads C and D of
  leesa_csa while EN is high and drives DOUT, sized by hand and laid out in
  two mirror-image rows, with its benches and report in doc/latch.md
  (`make latch`).
- leesa_scdc: the sense-complete detector (two stacks on C and D, in
  opposite order, holding N low against its gated pull-up, SCDS, and EN as
  nor(SCDS, Y)) and the timing cell (the set
  NAND, the reset pulse, the EQ latch and Y, and the EQ driver), sized by
  hand and laid out in two halves about a shared VDD rail, with its benches
  in doc/latch.md as well.
- The front-end study of three forms of conveyor and amplifier input at every
  corner, with its report in doc/frontend.md (`make frontend`).
- The supply headroom margins of the read stack, and the level of C and D
  against the detector's series devices, at every corner of the table
  (`make headroom`), and at the crossings with the study's benches
  (`make crossings`).
- The first decision of leesa_colsel driving leesa_csa at tt, a sanity run
  (`make decision`).
- gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at every corner, measured in
  ngspice over finger width, length, VSB, VDS and VGS, with noise densities,
  the Pelgrom coefficients from Monte Carlo on pairs, a lookup, and their
  cross-checks against fresh ngspice runs (`make gmid`, `make gmid-check`).
- signoff/pending lists every item that is not met or not built yet.

## Tools it needs

- The IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2).
- ngspice (batch mode, with the kit's PSP model as OSDI).
- Magic and Netgen (extraction and LVS, run by signoff).
- The sign-off command `signoff`, which the project uses as it is.
- Python 3.11 or later, make, patch, rsync and git.
- The Python packages of pyproject.toml (klayout, numpy, scipy, psutil, and
  pytest for the tests). `make install` fetches them from the package
  registry (PyPI) into build/venv, pinned, so the first `make` needs the
  registry.

## Running LEESA

`make install` makes the venv build/venv and installs LEESA into it, so the
command is `build/venv/bin/leesa` (or `leesa` after `. build/venv/bin/activate`).
The flow's own targets run the same package from the source tree.

```
make install
build/venv/bin/leesa --help
build/venv/bin/leesa views --sizes design/sizes.toml --build build
build/venv/bin/leesa headroom --corner ss_cold
```

| command | what it does |
|---|---|
| `leesa views` | netlists (BUILD/cells) and layouts (BUILD/gds) from the sizes file |
| `leesa headroom` | the read stack's supply headroom and the level of C and D at every corner |
| `leesa decision` | the first decision of leesa_colsel driving leesa_csa at tt |
| `leesa frontend` | the front-end study's benches for the three forms, and the tables of a run |
| `leesa bias` | the bias cell's start-up, the equalization current of the column and each cell's share, Monte Carlo at tt |
| `leesa latch` | the RS latch, the detector and the timing cell at the amplifier's levels: static currents, the trip, delays, the hold of DOUT and EQ through power-up, reads and a write |
| `leesa gmid` | gm/ID tables of both devices at every corner, then the Pelgrom coefficients |

A bad sizes file, table or kit stops a command with a one-line error and exit
status 1, and `leesa views` then writes nothing.

## Make targets

- `make`: installs, generates the netlists and layouts, copies the netlists
  into cells/, and runs the sign-off.
- `make test`: what CI runs (`bash .ci/run` calls it). It installs, runs
  pytest, the views, the headroom check, the first decision, the gm/ID tables
  and their cross-checks, `signoff run signoff/leesa.toml`, the wide sizing
  through drc and lvs, and prints signoff/pending.

Other targets: `make views`, `make commit-views`, `make headroom`,
`make decision`, `make gmid`, `make gmid-check`, `make signoff`,
`make signoff-wide`, `make pytest` and `make pending`. Four run outside CI:
`make frontend` (the front-end study, a few CPU minutes), `make bias` (the
bias benches at every corner, the hold of the equalization state and 30
Monte Carlo samples, about twelve CPU minutes), `make latch` (the latch and
timing benches at every corner, about four CPU minutes) and `make crossings`
(the headroom check, the study's benches, the bias benches and the latch
benches at the crossings). pytest runs the bias and the latch benches at tt and
ss_cold.

## Sign-off

`signoff run signoff/leesa.toml` is the sign-off. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands on signoff/pending, the one list of what is not met or not built yet.
It exits 0, so `make` and `make test` pass while the sign-off is OPEN, and a
green CI is not a sign-off.

The lock check compares signoff/leesa.limits.toml with the locked table in
the sibling folder ../shared/lock, beside the clone. Without that folder it
reads N/A and compares nothing.

## Layout of the repository

| path | what it holds |
|---|---|
| design/sizes.toml | the sizes: hand-written until the sizer exists |
| leesa/ | the package: sizes, kit, spec, ngspice, netlist, layout/, frontend, headroom, decision, bias, latch, gmid, pelgrom |
| benches/ | ngspice decks: frontend/ (the study's forms and benches, which the headroom check and the first decision use too), bias/ (the column in the equalization state, and its start-up), latch/ (the amplifier's levels and the benches of leesa_rslatch and leesa_scdc), headroom/ (the detector's reader and the devices alone), gmid/ (characterisation sweeps, mismatch pairs, the cross-checks' single point), review/ (cases of the second review) |
| design/attempts/ | sizes files of the study's attempts |
| cells/ | committed netlists, written by leesa/netlist.py |
| signoff/ | leesa.toml, the locked leesa.limits.toml, pending |
| doc/ | the review table (design_review.rst), the front-end study (frontend.md), the headroom report (headroom.md), the gm/ID characterisation (gmid.md), the layouts of the cells (layout.md), the bias cell and the equalization current (bias.md), the latch and timing cells (latch.md) |
| tests/ | pytest, and tests/cases/ for the inputs that the tests read |
