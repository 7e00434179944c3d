# Layout of the read path

Every cell is drawn by a KLayout Python generator in leesa/layout/, one per
cell, from design/sizes.toml alone. The transistors are the kit's SG13_dev
PCells. Ties, wires and wells are plain shapes drawn by the helpers in
pcells.py and route.py. `make views` writes the GDS to build/gds, and signoff
checks it against the netlist that leesa/netlist.py writes from the same sizes
file, so a resize changes both views together.

Every generator draws each matched pair finger by finger, one SG13_dev PCell
of ng = 1 per finger, none of them mirrored, with the source of every finger
on its left column. A pair of even ng reads A B B A (repeated), which gives
the two devices a common centroid, and a pair of odd ng alternates A B A B,
because no one-row order of an odd count has one. A dummy of the finger's
size closes the row at each end. The helpers and the check of the drawing
are in leesa/layout/match.py. leesa_bias also matches devices of unequal
finger counts, which bias.py checks by their centroids. leesa_rslatch draws
its pairs the same way, but closes a row with dummies only where the row's
outer pair has more than one finger each (see its section).

## leesa_colsel

The cell is one bitline pair's conveyor column selector, all sg13_lv_pmos:
the select switches MSL and MSR, which connect the bitline loads MLL and MLR
(current sources biased by VBL) to VDD while CSB is low, the cross-coupled
conveyor M1 and M2, the select switches M3 and M4 and the equalizer M5. Four
cells are placed side by side in leesa_column, so VDD, VSS, EQ, DL and DLB run
across the full width and join their neighbours'.

### Ports

| port | layer | where | joins the neighbour |
|---|---|---|---|
| VDD | Metal1 | rail over the n-well tie at the bottom | yes |
| VSS | Metal1 | rail over the substrate tie at the top | yes |
| BL, BLB | Metal2 | tracks over the lower row | no |
| A, B | Metal2 | tracks in the channel | no |
| EQ | Metal2 | track in the channel, between A and B | yes |
| DL, DLB | Metal2 | tracks over the select switches | yes |
| CSB | Metal2 | track over the gate contacts of M3 and M4 | no |
| VBL | Metal2 | track in the channel, over the gate contacts of the loads | no |

VSS has no device terminal. It holds the substrate, so that the extracted
netlist has a VSS node where it had an untied substrate before.

### Floorplan

From the bottom up the cell holds five bands.

1. The VDD rail, an n-well tie under Metal1.
2. The lower row, in the VDD well, with the tops of all Activ level. From
   the left it holds M5, the switches (D MSL MSR D), the loads (D MLL MLR D)
   and the conveyor (D M1 M2 M2 M1 D), and the row as a whole is centred on
   x = 0. Four Metal2 tracks cross the row: A, BL, BLB and B from below. NL,
   between MSL and MLL, runs on BL's track left of where BL begins, and NR on
   BLB's track likewise, which is why the switches lie beyond the loads. When
   a sizing leaves no room beside a bitline's track, NL or NR gets a track of
   its own below A.
3. The channel, the 1.8 um of p-substrate that NW.b1 requires between the
   VDD well and the wells of the upper row. It holds the gate contacts of the
   lower row and the Metal2 tracks A, EQ, B, VBL and CSB from below.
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
are drawn finger by finger. With the source of every finger on its left
column, all fingers of a pair carry current in the same direction. The cost
is that no two fingers share a diffusion, so each drain on A or B has a
diffusion of its own.

The conveyor's row reads, from left to right, D M1 M2 M2 M1 D, where D is a
dummy. M1 and M2 therefore share their centroid at the conveyor's centre, and
every finger has a PCell of the same kind 0.21 um away on either side.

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

The switches and the loads are drawn the same way as the conveyor, each pair
between two dummies of its own (D MSL MSR D and D MLL MLR D for ng = 1), so
that MLL and MLR see the same neighbours and their currents track.

### Dummies

The dummies exist only in the layout. Each has the size of one finger of its
pair, and its gate, source and drain are all on one net: VDD for the dummies
of the lower row, which lie in the VDD well, and the well's own node for those
of M3 and M4 (A or B). A dummy in a well at A cannot be tied to VDD, because
its p+ diffusions would then forward-bias the well.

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
  A, at the place nearest the unit's centre that the lower row's gate
  contacts leave free. The lower row is no longer symmetric about x = 0, so
  the places differ from unit to unit, but every stub has the same length.
- The switches' gate contacts climb to the channel's track CSB, which runs
  to the gap between wells nearest the switches, and CSB climbs there to the
  upper row. The loads' gate contacts climb one track less, to VBL.
- A and B climb from the row to the channel on Metal1 lines of equal height
  at -x and +x, and the channel's A and B tracks have the same length.
- EQ runs between A and B so that it couples to both alike, and the tracks
  of the channel and of the row are spread over the room the wells leave.

The extracted wiring capacitance shows the balance, and where it falls
short. The figures are the coupling capacitors of the extracted leesa_colsel
from the base run in the table of section "Area".

| wiring capacitance | A | B |
|---|---|---|
| total | 21.65 fF | 20.26 fF |
| to EQ | 4.68 fF | 4.63 fF |
| to its own bitline (BL, BLB) | 3.33 fF | 2.84 fF |
| to its own data line (DL, DLB) | 1.32 fF | 1.29 fF |
| to the other node | 4.94 fF | |

With the loads at 8 um in two fingers the lower row is wider on one side of
the conveyor, and A carries 1.4 fF more than B.

C_A sets the conveyor's inductance L = C_A / (gm1 gm3), so the sizer should
take these figures.

### What the generator checks

The generator raises LayoutError, and writes nothing, where a sizing cannot
be drawn: a channel too short for its tracks, no place for the ties' wires
to reach the channel, or no gap between wells that CSB can climb. It also
checks its own result with match.mismatch, which tests/test_layout.py runs on
both drawn cells and on broken rows: both devices of each pair in one
orientation, equal finger counts, a common centroid or alternating fingers,
the same gaps to the neighbours on either side, and a dummy beyond each end
of the pair's row. leesa_csa runs the same check on its six pairs.

## leesa_csa

The cell is the folded split-load current sense amplifier. The data lines
DL and DLB end in the NMOS sinks MSL and MSR and the sources of the input
pair MIL and MIR, whose drains are C and D and whose gates are
cross-coupled. The PMOS loads MLL and MLR hang from VDD on C and D. The
large sinks MGL and MGR and the large loads MJL and MJR join through the
switches MHL, MHR (gate CLKB) and MTL, MTR (gate CLOCK) while sensing,
together with the PMOS cross pair MXL and MXR, whose sources sit on the
large loads' switched nodes. MEQ (gate CLKB) joins C and D while CLOCK is
high, and MER (gate EQ) while EQ is low. MKP and MKN make CLKB from CLOCK.
The cell holds 20 devices and six dummies.

### Ports

| port | layer | where |
|---|---|---|
| VSS | Metal1 | rail over the substrate tie between the sinks and the input row |
| VDD | Metal1 | rail over the n-well tie at the top |
| DL, DLB | Metal2 | tracks over the sinks |
| VBN | Metal2 | track on the sinks' gate contacts, at the bottom |
| C, D | Metal2 | tracks on the input pair's gate contacts |
| CLOCK, EQ | Metal2 | tracks between the input row and the loads |
| VBP | Metal2 | track on the loads' gate contacts |

### Floorplan

From the bottom up the cell holds three rows of PCells and two rails.

1. The sinks' gate contacts on track VBN.
2. The sink row, D MGL MSL MSR MGR D, where D is a dummy. Tracks DL, DLB,
   NGL and NGR cross it on two levels.
3. The VSS rail, a substrate tie (p+ Activ in pSD, contacts, Metal1). The
   sources of the sinks run up to it, and those of the input row down.
4. The input row, hanging from its gate side: MKN and MHL, then D MIL MIR
   MIR MIL D, then MHR. Its tracks DL, DLB, C and D lie on four levels, the
   lower two below the Activ.
5. The gate tracks of the input row and of the loads: C, D, CLKB, CLOCK,
   EQ and VBP, then a second D and C for the cross pair, 0.47 um apart so
   that the Metal1 of a gate contact from one row ends clear of the next
   track's via. The cross pair has tracks of its own because its gate
   straps come down from the load row: reaching the lower C track, MXR's
   strap crossed a via of the input row's D track and shorted C to D. This
   band also gives the spacing between the n-well and the NMOS Activ.
6. The load row in the n-well: MKP and MTL, then D MJL MLL MXL MEQ MER MXR
   MLR MJR D, then MTR. Tracks C, D, NPL, NPR and CLKB cross it on three
   levels.
7. The VDD rail, an n-well tie under Metal1.

Nets that join rows (DL, DLB, NGL, NGR, C, D and CLKB) run on vertical
Metal3 lines with a Via2 on every track they meet. CLOCK and CLKB run on
Metal2 tracks and Metal3 lines. Every gate has its own short GatPoly bar
with one contact, so no clock is carried on poly from one device to the
next.

The width follows the lengths and finger counts, and the height follows the
widths, so the wide sizing gives a taller cell of the same width. MEQ sets
the height of the load row. It is 4 um wide in one finger, against 1 um for
the loads, so most of the n-well above the loads holds only tracks.

### The matched pairs

Every matched device is drawn finger by finger as SG13_dev PCells of
ng = 1, none mirrored, with the source on the left. Each pair's fingers
follow A B B A for an even count (common centroid) and A B for an odd
count, as in leesa_colsel.

Two pairs of the same size share a row. The inner pair's fingers sit in
the middle and the outer pair's order is split in half around them, so
with one finger each the sink row reads D MGL MSL MSR MGR D and the load
row D MJL MLL MXL MEQ MER MXR MLR MJR D, with the cross pair MXL and MXR
around the two equalizers. The pairs of a row are then symmetric about
the row's centre, every finger has a PCell 0.21 um away on either side, and
the row ends in a dummy of the outer pair's size. The input pair reads
D MIL MIR MIR MIL D. The dummies tie gate, source and drain to the rail of
their row (VSS or VDD), so LVS drops them.

The tracks of each pair, DL and DLB, C and D, span mirror images about the
centre line, and the Metal3 lines of DL and DLB, and of C and D, sit at
mirror images too. The pairs therefore match in the schematic, but the
extracted cell loads C and D unequally. csa.mismatch checks the drawn cell:
both devices of each pair in one orientation and one row, equal finger
counts, a common centroid or alternating fingers, the same gaps to the
neighbours, and a dummy at each end of the row beyond any fingers of the
pair nested around it. The generator raises LayoutError where a pair fails
it.

## leesa_bias

The cell makes the bias voltages of the read path. A beta multiplier (the
mirror MP1 and MP2, the weak-inversion pair MN1 and MN2 of 1 : 8, and the
triode resistors MR1 and MR2) sets the unit current on PG, and a start-up
(MSU1, MSU2, MSS and MSK) pulls PG down until the multiplier runs. PMOS
copies of PG feed the diodes of VBN and VBL (MPN, MBN, MNL, MBL), the
data-line level VDL (MPV, MVT, MVB) and the tail T of the common-level sense
(MPT). The sense pair MCA1 and MCA2 compares the common level of DL and DLB
with VDL through MCB1 and MCB2 into the diodes MNA and MNB, and MNO copies
MNA's current into the diode MBP, which sets VBP. The cell holds 26 devices
and ten dummies.

### Ports

| port | layer | where |
|---|---|---|
| VSS | Metal1 | rail over the substrate tie at the bottom |
| VDD | Metal1 | rail over the n-well tie above the mirror row |
| DL, DLB | Metal2 | gate tracks of the sense row |
| VDL | Metal2 | gate track of MCB1 and MCB2 |
| VBN | Metal2 | gate track between the common-level row and the small row |
| VBL, VBP | Metal2 | gate tracks between the core row and the mirror row |

A second VSS rail runs between the small row and the core row, and a
second VDD rail over the pull-up at the top right. Each joins its port's
rail on a Metal3 riser.

### Floorplan

From the bottom up the cell holds five rows of PCells between four rails.

1. The VSS rail.
2. The common-level row, NMOS, gates on top: D MNB MNO MNB MNO MNB MNA MNB
   D MNB D MNB MNO D, where D is a dummy.
3. The gate tracks of rows 2 and 4.
4. The small row, NMOS, gates below: MBN, MNL, MSK, MVB, MR2, MR1, then
   MFS and MFO of VREF.
5. The second VSS rail.
6. The core row, NMOS, gates on top: MSS, then D, four fingers of MN2, MN1,
   four fingers of MN2, D, then MVT. MSS is 4 um wide in each finger and
   sets the row's height, so the 2 um fingers of the pair share the row
   with it.
7. The gate tracks of rows 6 and 8.
8. The mirror row, PMOS in the VDD well, gates below: D MPN MPT MP1 MP2
   MPV MPT MPN D, then MBL, MBP and MSU1.
9. The VDD rail, an n-well tie.
10. 1.8 um of p-substrate (NW.b1) between the VDD well and the well of the
    sense row. It holds the gate tracks of the sense row.
11. The sense row, gates below. On the left its own well at T holds D MCB1
    MCB2 MCB1 MCA1 MCA2 MCB2 MCB1 MCB2 D. On the right the VDD well
    reaches up beside it, 1.8 um away, and holds MSU2.
12. The well tie of T on the left and a VDD tie on the right.

The common-level row, fourteen PCells of 2.68 um, sets the width of the
cell. MSS sets the height of the core row, and the 1.8 um between the wells
sets most of the height above the mirror row.

Each row's source and drain nets run on Metal2 tracks over the row, on its
gate side, and its gate nets on Metal2 tracks in the channel beyond its
gates. Tracks whose spans do not meet share a level. A net that reaches
Metal2 in more than one row or channel, or on more than one rail, climbs on
a vertical Metal3 riser with a Via2 on each of its tracks. Each riser has
an x of its own, 0.41 um from the next, so no Via2 lands under another
net's riser. In a channel shared by two rows, the lower row's nets take the
bottom levels and the upper row's the top ones, 0.48 um apart, so that the
gate straps of the two rows never meet.

### The matched groups

Every matched device is drawn finger by finger as SG13_dev PCells of
ng = 1, none mirrored, with the source on the left, as in the other cells.

| group | fingers | order in the row | matched by |
|---|---|---|---|
| MP1, MP2 | 1, 1 | MP1 MP2 | alternation |
| MP2 and the copies MPN, MPT, MPV | 1, 2, 2, 1 | MPN MPT MP1 MP2 MPV MPT MPN | a common centroid of MP2, MPN, MPT and MP1 with MPV |
| MN1, MN2 | 1, 8 | MN2 x4, MN1, MN2 x4 | a common centroid |
| MCA1, MCA2 | 1, 1 | MCA1 MCA2 in the middle | alternation |
| MCB1, MCB2 | 3, 3 | MCB1 MCB2 MCB1, then MCB2 MCB1 MCB2 | alternation |
| MCA1 and MCA2, MCB1 and MCB2 | 2, 6 | MCB split in halves around MCA | a common centroid |
| MNA, MNO, MNB | 1, 3, 6 | see row 2 above | a common centroid |

The fingers of a group have the size of one finger of the smallest device
(2/2 um in the mirror row and the core, 1/1 um in the sense row, 0.5/2 um in
the common-level row), and each row of matched fingers ends in a dummy of
that size.

MNA, MNO and MNB need two dummies inside their row. No order of their ten
fingers alone has one centroid, because the centroid of all ten is the
row's centre, which lies between two fingers, where MNA's single finger
cannot sit. The generator searches the shortest row that has one, with its
centroid nearest the row's centre and the fewest fingers of one device side
by side, and finds the row above.

MCA1 and MCA2 have one finger each, as do MP1 and MP2, so each pair can
only alternate, and a gradient along the row acts on it over one finger
pitch (1.89 um for MCA1 and MCA2, 2.89 um for MP1 and MP2).

The dummies tie gate, source and drain to the rail of their row, which is
T for the dummies in the sense well, so LVS drops them.

### What the generator checks

The generator raises LayoutError, and writes nothing, where a group is not
drawn matched. bias.mismatch checks each group of bias.GROUPS: one
orientation, one row and one finger size for all its fingers, one centroid
for all its sides (or alternating fingers for a pair of equal count), the
same gaps to the neighbours, and a dummy at each end of the row beyond any
other matched fingers. A sizing whose MCB finger differs from MCA's, for
example, fails it. tests/test_layout.py runs the check on both sizings and
on broken rows, and checks that the sense well holds no other device and
keeps 1.8 um from the VDD well.

## leesa_rslatch

The cell is the clock-controlled RS latch that reads the amplifier. While
EN is high, C high pulls Q low through MEA over MIA, and D high pulls QB low
through MEB over MIB. The cross-coupled inverters MP1 and MN1 (onto Q) and
MP2 and MN2 (onto QB) hold the result after EN falls, and MOP and MON drive
DOUT from Q, so DOUT follows C. The cell holds the 10 devices of the netlist
and, at the design's sizes, no dummies.

### Ports

| port | layer | where |
|---|---|---|
| VSS | Metal1 | rail over the substrate tie at the bottom |
| VDD | Metal1 | rail over the n-well tie at the top |
| C, D | Metal2 | tracks on the gate contacts of MIA and MIB, the lowest level of the channel, at the left and right ends |
| EN | Metal2 | track on the gate lines of MEA and MEB, the channel's middle level |
| DOUT | Metal2 | track over the NMOS row, in the middle of the cell |

Q, QB, NA and NB are inner nodes, and nothing of the cell is meant to join a
neighbour's.

### Floorplan

From the bottom up the cell holds two rows of PCells between two rails.

1. The VSS rail, a substrate tie.
2. The NMOS row, hanging from one gate edge with its gates above:
   MIA MEA MN1 MON MN2 MEB MIB, centred on x = 0. Two Metal2 levels cross
   it: Q and QB nearest the gates, then NA, DOUT and NB.
3. The channel, three levels of gate tracks 0.48 um apart: C, Q and D on
   the level of the NMOS gate contacts, then EN, then QB on the level of the
   PMOS gate contacts. It is wider than the 0.31 um that the n-well must
   keep from the NMOS Activ (NW.d).
4. The PMOS row in the VDD well, with its gates below: MP1 MOP MP2, each
   over its NMOS (MN1, MON, MN2) with its gate contact at the same x. Q and
   QB run on the level nearest the gates, DOUT one level up.
5. The VDD rail, an n-well tie.

The gates of MN1 and MP1 (QB), of MON and MOP (Q) and of MN2 and MP2 (Q)
join on one straight Metal1 line each, from the NMOS gate contact to the
PMOS one, so the cross-coupling takes three vertical lines and two channel
tracks. Q and QB climb from row to row on Metal3 risers in the gaps between
MEA and MN1 and between MN2 and MEB, at mirror images; DOUT climbs over the
drains of MON and MOP. Every other net stays on its row's Metal2 or on the
channel's.

The seven PCells of the NMOS row set the width (7 x 0.81 + 6 x 0.21 um of
Activ, with 0.31 um of well enclosure on each side), and the widest finger
of each row sets its height, so the wide sizing gives a taller cell of the
same width. The PMOS row holds three PCells and leaves the well's ends
empty.

### The two halves

The layout is its own mirror image about x = 0, with each device and net of
one half at the place of its partner of the other: MIA and MIB, MEA and MEB,
MN1 and MN2, MP1 and MP2, NA and NB, Q and QB, C and D. MON and MOP sit on
the axis. As in the other cells, no PCell is mirrored and every source is on
its finger's left column, so inside the PCells the wiring is not a mirror
image: NA joins MIA's right column to MEA's left one, 0.51 um apart, and NB
joins MEB's left column to MIB's right one, 1.53 um apart. Each pair's tracks
are therefore drawn over mirror-image spans (NA and NB, Q and QB in each
row, and C and D), as in leesa_csa.

Q and QB cannot share a channel level, because both tracks cross the axis.
EN runs between them, so that each couples to it alike, as EQ runs between
A and B in leesa_colsel. Q's track then shares the lowest level with C and
D, 1.0 um from C's track and 1.5 um from D's.

The extracted wiring capacitance shows the balance. The figures are the
coupling capacitors of the extracted leesa_rslatch from the base run of the
table in section "Area".

| wiring capacitance | C, Q, NA | D, QB, NB |
|---|---|---|
| C, D: total | 0.283 fF | 0.280 fF |
| C, D: to VSS | 0.165 fF | 0.166 fF |
| C, D: to NA, NB | 0.061 fF | 0.061 fF |
| Q, QB: total | 2.677 fF | 2.376 fF |
| Q, QB: to EN | 0.645 fF | 0.621 fF |
| Q, QB: to VSS | 0.812 fF | 0.593 fF |
| Q, QB: to VDD | 0.359 fF | 0.243 fF |
| Q, QB: to each other | 0.371 fF | |
| NA, NB: total | 0.664 fF | 0.788 fF |

C and D, the amplifier's latch nodes, see the same gate and the same wiring
within 1 %. Q carries 0.30 fF more wiring than QB because the netlist drives
DOUT from Q alone: Q has a third gate line (MON to MOP) and the channel
track that reaches it, on top of the output inverter's 1.5 um of gate. NB
carries 0.12 fF more than NA, whose two columns lie closer together. In an
earlier drawing (not committed) with EN on the lowest level, beside Q only,
Q saw 0.83 fF of EN and QB 0.36 fF.

### Matching and dummies

The pairs are drawn finger by finger in the project's orders, split in
halves about the axis with the outer pairs outside. At the design's sizes,
with one finger each, every pair alternates about the axis, and every
finger has a PCell 0.21 um away on either side, except that MIA and MIB
end the NMOS row and MP1 and MP2 the PMOS row, with nothing beyond them.

The rows end without dummies, which keeps the cell 2.04 um narrower (a
dummy of the input finger at each end would make it 9.60 x 5.15 um, 27 %
more area). This is our call, for four reasons.

- Each PCell is an Activ island of its own, so no neighbour changes its
  length of diffusion, and the NMOS sit in the substrate, far from any well
  edge. MP1 and MP2 sit at the same distance from the well's ends.
- The row's two ends are mirror images, so MIA and MIB, like every pair,
  see the same neighbours on mirrored sides.
- The latch decides only after EN rises, and EN follows SCDS, which falls
  once C or D has left the equalized level and turned off the detector's
  series stack. C and D then lie hundreds of mV apart, and a few mV of
  mismatch from the neighbours cannot change the decision. What the read
  needs is equal loads on C and D, which the table above shows.
- In leesa_column the cell's sides face other cells. The dummies would only
  shield MIA and MIB from those, and the cells built so far keep their
  transistors at least 0.31 um inside their sides, so a neighbour's
  transistor stands at least 0.62 um from MIA or MIB.

With more than one finger per device in a row's outer pair, the fingers of
one device would stand at the row's ends and the other's inside. The
generator then closes that row with a dummy at each end, of the outer
pair's finger size, with gate, source and drain on the row's rail, so LVS
drops it.

### What the generator checks

The generator raises LayoutError, and writes nothing, where it cannot draw
a sizing: rows that are not their own mirror images (rslatch.asymmetry), a
pair out of one orientation or row, without a common centroid or
alternating fingers, or with unequal gaps to its neighbours on matching
sides (rslatch.mismatch), two nets' gate lines closer than M1.b in the
channel, no gap between the NMOS PCells for the risers of Q and QB, or a
PMOS row that cannot be centred on the NMOS row. tests/test_layout.py runs
both checks on both sizings and on broken rows, checks the gate lines, the
mirror-image tracks of C and D, the ties on both rails, and the end dummies
that two fingers of MIA and MIB bring.

The generator also draws resized cells. We ran nine resizes (not committed)
through `leesa views` and signoff's drc and lvs at commit 93eeccc, all
clean: two fingers of the input and enable pairs (94.3 um2, with an NMOS
row 1.8 times as wide), three of the input pair (88.6 um2), two of both
latch pairs (49.4 um2), two of MN1 and MN2 alone, where the rows' middles
no longer line up (49.4 um2), a PMOS latch pair of l = 0.15 um with a
two-finger output PMOS, a two-finger MON, lengths of 0.135, 0.145, 0.2 and
0.25 um, and latch devices 0.15 um wide.

## leesa_scdc

The cell is the sense-complete detector and the timing cell. Two stacks in
opposite order, MDA over MDB and MDC over MDD, hold N low while C and D both
sit at the equalized level. C drives the upper device of the first stack and
the lower device of the second, and D the other way round, so that N's step
reaches both alike. N's pull-up MPI (gate VBL) and MPF (gate SCDS) hang from
PE, which the switches MPC (gate CLOCK) and MPE (gate Y) join to VDD while
sensing. MSP and MSN make SCDS from N, and EN = nor(SCDS, Y) comes from MEP1
and MEP2 in series and MEN1 and MEN2 in parallel. The timing cell holds the
WE inverter (WEB), the set NAND of ATD and WEB with SET's inverter, the
three delay inverters of long L (D1, D2, SDB), the reset pulse
P = nor(SCDS, SDB, ATD), the EQ latch of the NOR3 QL and the NOR2 QLB, the
gate Y = not(WEB and (QL or SET)) and the EQ driver MOP and MON from Y. The
cell holds 52 devices and no dummies: it has no matched pair.

### Ports

| port | layer | where |
|---|---|---|
| VSS | Metal1 | rail over the substrate tie at the bottom |
| VDD | Metal1 | rail over the n-well tie in the middle, shared by both PMOS rows |
| C, D | Metal2 | the two tracks of the lower channel over the stacks, C's left piece on the lower one and D's on the upper one |
| VBL | Metal2 | top track of the lower channel, on MPI's gate contact over the stacks' axis |
| SCDS | Metal2 | lowest track of the lower channel, under MPF's gate |
| CLOCK | Metal2 | top track of the lower channel, under MPC's gate |
| ATD | Metal2 | track of the upper channel, between the gates of MR1 and MR6 and of MS1 and MS3 |
| WE | Metal2 | track of the upper channel, from MQ2's gate to the WE inverter's |
| EN, EQ | Metal2 | tracks over the lower NMOS row, on the NOR's NMOS drains and on MON's |

A second VSS rail runs at the top. A Metal3 riser joins it to the bottom
rail, with a Via1, a Metal2 stub and a Via2 on both rails, in a slot that is
clear of the stacks and has no other riser beside it (one slot at both
sizings). SCDS has tracks in both channels, joined by its riser, and is
labelled on its lower one.

### Floorplan

The cell has two halves about the shared VDD rail, each an NMOS and a PMOS
row facing one gate channel. From the bottom up:

1. The VSS rail, a substrate tie (pcells.substrate_tie).
2. The detector's NMOS row, gates on top: MDB MDA and MDD MDC, MSN, MON,
   MEN1 MEN2, MY5 MY6 MY4.
3. The lower channel: the gate tracks of rows 2 and 4.
4. The detector's PMOS row, gates below: MPI, MSP, MPF, MOP MEP1 MEP2,
   MPC MPE, MY2 MY3, MY1.
5. The VDD rail, an n-well tie. The n-well holds rows 4 to 6.
6. The timing PMOS row, gates on top: MD1P MD2P, MD3P, MR3 MR2 MR1, MS2 MS1
   MS5, MB1 MB2, MQ3 MQ2 MQ1, MWP.
7. The upper channel: the gate tracks of rows 6 and 8.
8. The timing NMOS row, gates below: MD1N MD2N, MD3N, MR4 MR5 MR6, MS4 MS3,
   MS6 MB3 MB4, MQ6 MQ5 MQ4, MWN.
9. The second VSS rail.

A row's PCells hang from its gate edge. MPI and MON, the widest devices of
rows 4 and 2, are drawn in two fingers (2 um and 1 um), like MOP (two
fingers of 2 um), so that every other device of those rows, 2 um wide or
less, leaves little empty.

The second stack adds 1.19 um to the detector's half, and the NOR a PMOS of
2 um. To win most of it back, MEP1 shares MOP's VDD column (both have
fingers of 2 um), MEN1 and MEN2 stand under MPC and MPE, where row 2 was
empty, with Y's gate under Y's and SCDS's under CLOCK's, and the WE inverter
has moved to the end of the timing half, near MQ2 and MQ5, which WE also
drives. The two halves are now about equally wide, and the cell is
12.92 x 11.08 um, against 11.90 x 11.08 um with one stack (commit e9663dc). The wide sizing gives a taller cell, and a slightly
narrower one: the PCells of MSP and the delay NMOS, whose 0.15 um fingers
are narrower than their contacts, are wider than those of 0.3 um fingers.

scdc.py lists the devices in slots, left to right. A slot is a PMOS chain
over an NMOS chain, and starts where both of its rows are free, so that the
gates of the two chains line up and a net's two gates share one Metal1 strap
across the channel. Neighbours in a chain share their diffusion where the
column between them is one net and their fingers are equal, and otherwise
keep Act.b apart; so the series stacks and the parallel NMOS of each gate
are one diffusion where the sizes allow, and a resizing only parts them.
Each PCell is placed unmirrored or mirrored as its slot says, except the
stacks, which are never mirrored.

The detector sits at the left end. Over the stacks, the lower channel and
row 2 carry only the tracks of C, D, VBL and N, and no riser of another net
comes down to them. MSN, whose gate is N, the stacks' own drain, stands to
their right, and the nearest fast gate, MPF's on SCDS, lies 1.7 um beyond
them. MSP and MSN share one gate strap on N, and N's riser lies between them
and MDC's drain.

In the timing half, the EQ latch's cross-coupled gates, QL on MB2 and MB4
and QLB on MQ3 and MQ6, sit side by side, between SET (MB1) and WE (MQ2).
The gate Y lies in the detector's half under the latch, next to the
pull-up's switches, with WEB's gates at its right end, so that WEB's riser
stands away from QL's.

### The two stacks

The stacks stand side by side as mirror images about their axis, MDB MDA
and MDD MDC, so that their gates read D C C D. The mirror image of a stack
would have its source on the right; every PCell here is drawn unmirrored
with its source on the left, as in the other cells, so the diffusions read
VSS M N and VSS M2 N, and the second stack is the first one moved 1.87 um
to the right with C and D exchanged. Each gate therefore has the same
columns beside it as its counterpart of the other net: MDB's gate (D) and
MDD's (C) lie between VSS and the middle node, MDA's (C) and MDC's (D)
between the middle node and N. What the rule leaves unequal is the place: D
has the outer gates, next to the cell's edge and to MSN, and C the inner
ones.

C and D share one span of the lower channel, on the level one above the
NMOS row's gate contacts and the level one below the PMOS row's, so that
both lie 0.48 um from a row of contacts. They change levels between the
inner gates: left of the crossing C lies on the lower level and D on the
upper one, right of it the other way round. Each net thus has one strap to
either level, and C's Metal2 is the mirror image of D's. The crossing is a Z
from one inner gate contact to the other, on Metal1 for C, along its own
straps, and on Metal3 directly over it for D. MPI's gate contact lies over
the stacks' axis, so VBL comes down between C's two gates, and its track
lies on the channel's top level over the crossing. N has a track over the
stacks' diffusion in row 2 and one over MPI in row 4, so it lies on both
sides of the channel.

The extracted wiring of C and D, from the base run in the table of section
"Area", against two arrangements that we drew from the same commit and did
not commit: D on the lower level left of the crossing, and no crossing, with
C on the lower level throughout.

| wiring capacitance | C | D | D lower at left: C, D | no crossing: C, D |
|---|---|---|---|---|
| total | 1.15 fF | 1.25 fF | 1.16, 1.25 fF | 1.15, 1.38 fF |
| to each other | 0.58 fF | 0.58 fF | 0.58 fF | 0.66 fF |
| to VSS | 0.37 fF | 0.42 fF | 0.35, 0.43 fF | 0.31, 0.37 fF |
| to N | 0.11 fF | 0.15 fF | 0.10, 0.16 fF | 0.13, 0.15 fF |
| to VBL | 0.04 fF | 0.02 fF | 0.05, 0.01 fF | 0.01, 0.13 fF |
| to VDD | 0.02 fF | 0.04 fF | 0.03, 0.03 fF | 0.01, 0.03 fF |

D carries 0.10 fF more than C, most of it to VSS and N, likely at its outer
gates, which have the cell's edge and MSN's gate and N's riser beside them
where C's have each other. Without the crossing D's straps are twice as long as C's and its track lies
next to VBL's, and the difference grows to 0.23 fF.

### Routing

Each row's source and drain nets run on Metal2 tracks over the row, from
its gate edge, and its gate nets on Metal2 tracks of its channel. A net
that reaches Metal2 in more than one row or channel climbs on a vertical
Metal3 riser with a Via2 on each of its tracks. Risers take slots 0.41 um
apart, one net to a slot where their spans meet, each where its net's tracks
are shortest, the channel's counted twice, so that the gate tracks stay
short. Each gate has its own GatPoly bar 0.18 um from its Activ, with one
contact and a Metal1 pad, and a 0.21 um Metal1 strap from the pad to its
net's channel track, narrow enough that M1.e never applies between the
straps of gates 0.51 um apart. The gates of a PCell narrower than its
contacts end nearer their Activ, and reach the bar on GatPoly of their own
width.

A channel's tracks are packed level by level from the bottom, the lower
row's nets first and the upper row's last. A strap from below and one from
above that would come within M1.b take levels in that order, so that they
never meet; a cycle among them is a LayoutError. C and D keep the levels
given above, and a strap from above that comes down over their span lands
above both. A row's tracks are packed from its gate edge, the quiet nets'
first and then the shortest, so that the long ones, which pass many
columns, lie farthest from the gates.

N, QL and QLB are quiet nets. No track runs on the level beside one of
their tracks over their common span, and no riser in the slot beside
theirs, unless scdc.QUIET allows it: nothing beside N, and beside QL and
QLB only each other, the latch's inputs SET, P and WE, and for QL also the
gate Y's WEB and Y. The rule costs a level or a slot where it applies.

The extracted wiring capacitance of N and the latch's nodes, from the same
run:

| net | wiring | largest couplings |
|---|---|---|
| N | 2.44 fF | VSS 0.63, PE 0.53, SCDS 0.50, VBL 0.21, VDD 0.21 fF |
| QL | 4.92 fF | VSS 1.44, QLB 1.23, SET 0.82, Y 0.65 fF |
| QLB | 2.72 fF | QL 1.23, VSS 0.39, WE 0.31, WEB 0.23 fF |

N carried 2.36 fF with one stack (commit 2f2ea77); its two drains now lie
1.87 um apart, and its track in row 2 joins them over the second stack. At
commit 2f2ea77, drawn without the quiet rule (QUIET empty, not committed),
the cell kept its size, N carried 2.91 fF, 0.83 fF of it to PE and 0.64 fF
to SCDS, and QL coupled 0.27 fF to P.

SCDS carries 6.14 fF, 1.04 fF of it to Y: Y's track runs beside SCDS's in
the lower channel, and their gates stand side by side in EN's NOR.

### What the generator checks

The generator raises LayoutError, and writes nothing, where the slots do
not place every device of the netlist once or put a device in the wrong
row, where the stacks are not mirror images of unmirrored PCells, where
their inner gates leave no room for C and D to cross or a riser meets the
crossing, where C and D find no levels one in from either row, where a
channel's straps would cross in a cycle, where no slot is left for a riser,
and where two risers of different nets would meet. Because sizes still
change while the circuit is tuned, we drew 60 sizings with random changes
of w (0.5 to 4 times, fingers at most 9 um), l (0.13 to 1 um) and ng (1 to
4) in leesa_scdc's groups at commit 8303b39, with a script that is not
committed. 59 drew, and signoff's drc and lvs passed on all of them. One
stopped with the LayoutError of a cycle between the straps of SCDS and Y:
with MON at l = 0.8 um in two fingers, its gate contact
(Y) came under MEP1's (SCDS) while MEN1's (SCDS) stood under MPE's (Y).

tests/test_layout.py checks the instances against both sizings, the
labels, the VSS tie, that the wide cell is taller and no wider, the quiet
rule on the plan of both sizings, the stacks' neighbours, that they are
mirror images of unmirrored PCells with MPI's gate over their axis, that
C's and D's Metal2 are mirror images with one strap to either level and
the Z between the inner gates, N's shared strap, the latch's gates, and the
channel's level order, fixed levels and cycle.

## Area

| cell | sizing | size | area | wiring | drc, lvs | pex |
|---|---|---|---|---|---|---|
| leesa_colsel | design/sizes.toml | 23.52 x 11.34 um | 266.72 um2 | 60.06 fF | pass | pass |
| leesa_colsel | tests/cases/sizes_wide.toml | 23.52 x 17.84 um | 419.60 um2 | | pass | not run |
| leesa_csa | design/sizes.toml | 15.90 x 15.63 um | 248.52 um2 | 34.58 fF | pass | pass |
| leesa_csa | tests/cases/sizes_wide.toml | 15.90 x 24.26 um | 385.73 um2 | | pass | not run |
| leesa_bias | design/sizes.toml | 40.88 x 20.59 um | 841.72 um2 | 162.48 fF | pass | pass |
| leesa_bias | tests/cases/sizes_wide.toml | 40.88 x 29.63 um | 1211.27 um2 | | pass | not run |
| leesa_rslatch | design/sizes.toml | 7.56 x 5.15 um | 38.93 um2 | 7.23 fF | pass | pass |
| leesa_rslatch | tests/cases/sizes_wide.toml | 7.56 x 7.15 um | 54.05 um2 | | pass | not run |
| leesa_scdc | design/sizes.toml | 12.92 x 11.08 um | 143.15 um2 | 37.22 fF | pass | pass |
| leesa_scdc | tests/cases/sizes_wide.toml | 12.82 x 16.16 um | 207.17 um2 | | pass | not run |

The figures come from `make views && signoff run signoff/leesa.toml --only
drc,lvs,pex` and `make signoff-wide` (drc and lvs) at commit 205628d on
2026-12-23. The rows of leesa_bias come from `bash .ci/run` (which runs `make views`,
`signoff run signoff/leesa.toml` and `make signoff-wide`) on a fresh clone of
commit 9127ae8 on 2026-12-23, after VREF's follower and sink joined the small
row. The rows of leesa_rslatch come from `PYTHONPATH=. build/venv/bin/python
-m leesa views --sizes design/sizes.toml --build build` and `signoff run
signoff/leesa.toml --only drc,lvs,pex`, then the same views with
`--sizes tests/cases/sizes_wide.toml --build build/wide` and the
signoff-wide target's `signoff run signoff/leesa.toml -D variant=wide -D
gds=build/wide/gds -D cells=build/wide/cells --only drc,lvs`, at commit
93eeccc on 2026-12-23. The rows of leesa_scdc come from the same direct
commands at commit 8303b39 on 2026-12-23, with its two stacks and EN's NOR.
The wide sizing doubles every width. leesa_colsel, leesa_csa, leesa_bias and
leesa_rslatch grow only in height; leesa_scdc grows in height and narrows by 0.10 um (see
its floorplan). Four leesa_colsel and one leesa_csa take 1315.4 um2, with
leesa_bias 2157.1 um2, and with leesa_rslatch and leesa_scdc 2339.2 um2, against the 400 um2 of
the stretch row area_per_column.
