# Layout of the read path

Every cell is drawn by a KLayout Python generator in leesa/layout/, one per
cell, from design/sizes.toml alone. The transistors are the kit's SG13_dev
PCells. Ties, wires and wells are plain shapes drawn by the helpers in
pcells.py and route.py. `make views` writes the GDS to build/gds, and signoff
checks it against the netlist that leesa/netlist.py writes from the same sizes
file, so a resize changes both views together. This document describes
leesa_colsel. The floorplan of leesa_csa is in the docstring of
leesa/layout/csa.py.

## leesa_colsel

The cell is one bitline pair's conveyor column selector: the bitline loads
MLL and MLR, the cross-coupled conveyor M1 and M2, the select switches M3 and
M4 and the equalizer M5, all sg13_lv_pmos. Four cells are placed side by side
in leesa_column, so VDD, VSS, EQ, DL and DLB run across the full width and
join their neighbours'.

### Ports

| port | layer | where | joins the neighbour |
|---|---|---|---|
| VDD | Metal1 | rail over the n-well tie at the bottom | yes |
| VSS | Metal1 | rail over the substrate tie at the top | yes |
| BL, BLB | Metal2 | tracks over the lower row | no |
| A, B | Metal2 | tracks in the channel | no |
| EQ | Metal2 | track in the channel, between A and B | yes |
| DL, DLB | Metal2 | tracks over the select switches | yes |
| CSB | Metal2 | track over the gate contacts of the select switches | no |

VSS has no device terminal. It holds the substrate, so that the extracted
netlist has a VSS node where it had an untied substrate before.

### Floorplan

From the bottom up the cell holds five bands.

1. The VDD rail, an n-well tie under Metal1.
2. The lower row, in the VDD well, with the tops of all Activ level. The
   conveyor's fingers are centred on x = 0, M5 sits left of them, and MLL
   and MLR sit outside, each with its gate contact right under a gap between
   the wells of the upper row. Four Metal2 tracks cross the row: A, BL, BLB
   and B from below.
3. The channel, the 1.8 um of p-substrate that NW.b1 requires between the
   VDD well and the wells of the upper row. It holds the gate contacts of the
   lower row and the Metal2 tracks A, EQ and B from below.
4. The upper row: the fingers of M3 and M4, each in a well of its own with
   its well tie under it. DL and DLB cross the row, and CSB runs over its gate
   contacts.
5. The VSS rail, a substrate tie (p+ Activ in pSD, contacts, Metal1) drawn
   by pcells.substrate_tie, 0.24 um clear of every n-well (NW.f).

The wells of the upper row keep 0.9 um, half of NW.b1, from the cell's sides,
so the wells of two cells placed side by side are 1.8 um apart as well. The
width of the cell follows the count and length of the fingers, and the height
follows their widths.

### The matched pairs

M1 and M2 set the conveyor's offset together with M3 and M4, so both pairs
are drawn finger by finger. Each finger is an SG13_dev PCell of ng = 1, and
no PCell in the cell is mirrored. The source of every finger is its left
column and the drain its right one, so that all fingers of a pair carry
current in the same direction. The cost is that no two fingers share a
diffusion: the drain of M1 on A is 2.72 um2 of p+ instead of the 1.52 um2 it
had as one PCell of two fingers.

The conveyor's row reads, from left to right, D M1 M2 M2 M1 D, where D is a
dummy. M1 and M2 therefore share their centroid at x = 0, and every finger
has a PCell of the same kind 0.21 um away on either side. For larger even ng
the order repeats (M1 M2 M2 M1 M1 M2 M2 M1), and for odd ng the fingers
alternate (M1 M2 M1 M2 M1 M2), because no one-row order of an odd count has a
common centroid.

M3 and M4 cannot share a well. The netlist ties each well to the switch's own
source, A or B, because with the well at VDD the body effect left M3 unable
to carry the read current at ss_cold. Wells of different nets must keep
1.8 um apart, so each finger of M3 and M4 is placed in a unit of its own: a
well that holds a dummy, the finger and a second dummy, with the well tie
under them. The units are ordered A B B A about x = 0 (M3 in the A wells, M4
in the B wells), all 1.8 um apart. Every finger therefore sits at the same
place in an equal well, with the same dummies beside it and the same distance
to each well edge, and A and B each carry two wells and four dummies.

We considered two other arrangements. Three wells, A B B A with the two M4
fingers sharing the middle well, is 2.2 um narrower, but M4's fingers would
then see a different well edge on one side than M3's, and A would carry more
well and more dummies than B. A two-by-two cross-coupled quad of the same
units is about half as wide and has a common centroid in both directions,
but it needs a second row of wells, with its own ties and tracks, and longer
vertical wiring between the rows. We chose the single row because it gives
M3 and M4 identical surroundings and equal loads on A and B with the
simplest wiring.

### Dummies

The dummies exist only in the layout. Each has the size of one finger of its
pair, and its gate, source and drain are all on one net: VDD for the two
dummies of the conveyor, which lie in the VDD well, and the well's own node
for those of the select switches (A or B). A dummy in a well at A cannot be
tied to VDD, because its p+ diffusions would then forward-bias the well.

We checked with signoff's LVS which ties it drops, on a test cell with one
real PMOS and one dummy in build/ (not committed):

| dummy's gate, source, drain | body | dropped by LVS |
|---|---|---|
| VDD, VDD, VDD | VDD | yes |
| X, X, X | VDD | yes |
| X, X, X | X (own well) | yes |
| Y, VDD, VDD | VDD | no |
| VDD, X, X | VDD | no |
| VDD, X, X | X (own well) | no |
| VDD, VDD, X | VDD | no |

A device is dropped when its gate, source and drain share one net, whatever
its body. The extracted netlist keeps the dummies as devices with all four
terminals on one node, which carry no current and add no capacitance.

### Routing

Each pair's wiring is the same for both of its devices:

- The columns of M1 and M2 are the PCell's own and meet the tracks over the
  row with one Via1 each. Every column crosses all four tracks, and the order
  A, BL, BLB, B is the same from either device's side.
- Each gate contact of M1 and M2 climbs on Metal1 to the channel's track B,
  whichever node it belongs to, so every finger carries the same Metal1 and
  crosses the other node's track once.
- The tie of each unit of M3 and M4 falls on Metal1 to the channel's track
  A, at one offset from the unit's centre in the right half and at its mirror
  image in the left half.
- A and B climb from the row to the channel on Metal1 lines of equal height
  at -x and +x, and the channel's A and B tracks have the same length.
- EQ runs between A and B so that it couples to both alike, and the tracks
  of the channel and of the row are spread over the room the wells leave.

The extracted wiring capacitance shows the balance. The figures are the
coupling capacitors of build/signoff/leesa-base/netlists/leesa_colsel.spice,
written by `signoff run signoff/leesa.toml --only drc,lvs,pex` at commit
77d3169 (now) and at commit 2c2bfd9 (before), on 2026-12-23.

| wiring capacitance | before | now |
|---|---|---|
| A, total | 5.15 fF | 14.98 fF |
| B, total | 5.24 fF | 14.61 fF |
| A to EQ, B to EQ | 1.04, 1.02 fF | 1.46, 1.40 fF |
| A to CSB, B to CSB | 0.81, 0.87 fF | 1.41, 1.60 fF |
| A to DL, B to DLB | 0.56, 0.53 fF | 1.63, 1.61 fF |
| A to B | 0.91 fF | 3.56 fF |
| BL, BLB, total | 1.46, 1.47 fF | 3.66, 3.96 fF |

Note that the matched drawing nearly triples the wiring on A and B, because
the cell is 2.8 times as wide and A must join wells 19 um apart. C_A sets the
conveyor's inductance L = C_A / (gm1 gm3), so the sizer should take these
figures, not the old ones.

### What the generator checks

The generator raises LayoutError, and writes nothing, where a sizing cannot
be drawn: a channel too short for its tracks, or no place for the ties' wires
to reach the channel. It also checks its own result with colsel.mismatch,
which tests/test_layout.py runs on the drawn cell and on broken rows: both
devices of each pair in one orientation, equal finger counts, a common
centroid or alternating fingers, the same gaps to the neighbours on either
side, and a dummy beyond each end of the pair's row.

### Area

| sizing | size | area | wiring | drc, lvs, pex |
|---|---|---|---|---|
| design/sizes.toml, before | 9.12 x 12.33 um | 112.45 um2 | 18.88 fF | pass |
| design/sizes.toml | 25.52 x 12.84 um | 327.68 um2 | 39.43 fF | pass |
| tests/cases/sizes_wide.toml, before | 9.12 x 20.33 um | 185.41 um2 | | |
| tests/cases/sizes_wide.toml | 25.52 x 20.84 um | 531.84 um2 | 48.44 fF | pass |

The new figures come from `make views && signoff run signoff/leesa.toml
--only drc,lvs,pex` and `make signoff-wide` (drc and lvs), followed by the
same run with pex on build/wide, at commit 77d3169 on 2026-12-23. The figures
before come from the same run at commit 2c2bfd9, except the wide area, which
is the generator's own print (`python3 -m leesa.layout.colsel --sizes
tests/cases/sizes_wide.toml`) at that commit. Four cells and one leesa_csa
now take 1476 um2, against the 400 um2 of the stretch row area_per_column.
