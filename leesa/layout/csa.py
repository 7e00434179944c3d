"""Layout generator of leesa_csa, the split-load current sense amplifier.

The amplifier turns the currents I1 and I2 that the column selector drives
into the data lines DL and DLB into a full-swing difference on its latch
nodes C and D. It holds eleven transistors of the SG13_dev PCells:
- MIL and MIR (group input, nmos): diodes that end DL and DLB.
- MML and MMR (group mirror, nmos): mirrors of MIL and MIR that sink copies
  of I1 and I2 from C and D.
- MXL and MXR (group cross, nmos): the cross-coupled pair on C and D.
- MEQ (group eq, nmos): equalizer across C and D, gate CLOCK.
- M7 and M8 (group small, pmos): small loads, VDD to C and D, gate VSS.
- M6 and M9 (group large, pmos): large loads, VDD to C and D, gate CLOCK.

The mirror's direction: the data lines end in NMOS diodes, and NMOS mirrors
sink copies of their currents I1 and I2 from C and D. A PMOS mirror would
add a second mirror stage, its mismatch and its current. With NMOS sinks,
the loads hang from VDD and the cross-coupled pair is NMOS: it pulls the
losing node to VSS while the large loads pull the winning node to VDD, so
the latch swings over the whole supply. During equalization (CLOCK high)
the small loads starve the mirrors, so C and D sit near VSS and the latch
branch draws only what the small loads pass; the detector reads that level
with PMOS series devices.

Floorplan, bottom to top. The cell is mirror-symmetric about its vertical
centre line in its devices: the left half holds those of DL and C, the
right half those of DLB and D, and MEQ sits on the centre line.
- VSS rail: a substrate tie (p+ Activ in a pSD strip) under a Metal1 rail
  across the full width.
- NMOS row, outer to inner in each half: MIL, MML, MXL, then MEQ in the
  middle. MIL and MML have the same orientation; the right half is the
  mirror image of the left. The devices are aligned at the top of their
  Activ; their even columns (sources) run down to the VSS rail.
- Channel: the gate bars of the NMOS row with their contacts, the Metal2
  track C level with those contacts, the Metal2 track D one pitch above,
  then the gate bars of the PMOS row with their contacts.
- PMOS row in one n-well, outer to inner in each half: M7 and M6, and
  their mirror images M8 and M9. The devices are aligned at the bottom of
  their Activ; their even columns (sources) run up to the VDD rail and
  their odd columns (drains) down to track C or D.
- VDD rail: an n-well tie under a Metal1 rail across the full width.
- The rails, the n-well and both pSD strips reach the cell's sides, so
  that cells placed side by side join them. The width is rounded up to a
  multiple of 9.12 um, the width that leesa_colsel had before its pairs were
  drawn matched.

Connections:
- MIL's drain columns meet a Metal1 strap on its gate contacts: the diode.
  One GatPoly bar joins the gates of MIL and MML, so MML mirrors MIL.
  MIR and MMR are their mirror image.
- M6's drain column lies straight above MXL's, and M7's above MML's
  outermost one: one Metal1 line joins each pair to track C. M9, M8, MXR
  and MMR likewise on track D.
- MXL's gate contact sits over its outer source column and climbs on
  Metal1 to track D; MXR's sits on track C.
- CLOCK runs on GatPoly: one bar at the level of the PMOS gate bars joins
  the gates of M6 and M9, with a contact over the outer column of each,
  and MEQ's gate rises to it on a GatPoly strip between MEQ's columns.
  CLOCK has no Metal2 track, which would run beside track D alone.
- MEQ's even columns meet track C, its odd columns track D.
- The gate contacts of M7 and M8 sit over the outer source columns of MIL
  and MIR, and those columns run up on Metal1 to them: the gates on VSS.

Every drain or source column of a device runs on Metal1 to its rail, to
its Metal2 track, which it meets with a Via1, or, for MIL and MIR, to the
strap on their gate contacts. Each device's gates are
joined by a GatPoly bar beyond the end of its Activ: above the Activ in
the NMOS row, below it in the PMOS row.

The sizes file gives each device's model, total width w, length l and
fingers ng (groups input, mirror, cross, eq, small and large of leesa_csa).
The heights of the rows follow the finger widths; the places of the
columns follow w, l and ng through the PCells themselves.

Run: python3 -m leesa.layout.csa --sizes design/sizes.toml --out build/gds
"""

from __future__ import annotations

import sys

import klayout.db as db

from ..sizes import Device, Sizes
from . import pcells
from .pcells import (ACT_SPACE, NW_ENC, PSD_ENC_Y, PSD_TIE, TIE_H, TIE_NW, LayoutError, Placed, Shape,
                     col_centre, insert, label, mos_shape, rect, round_up)
from .route import (BAR_GAP, BAR_H, M1_SPACE, M2_PITCH, M2_W, PAD_H, PAD_W, VIA_M1, Vias, bar_above,
                    bar_below, column, column_to_track, gate_bar, pad_to_track, track)

CELL = "leesa_csa"

# The model each device group must have.
GROUPS = {"input": "nmos", "mirror": "nmos", "cross": "nmos", "eq": "nmos",
          "small": "pmos", "large": "pmos"}

# Kit rules and drawing choices of this cell, nm. pcells and route hold the shared ones.
PSD_NGATE = 300      # pSD.j: pSD space to an NFET gate
WIDTH_STEP = 9120    # the width is rounded up to a multiple of it
GRID = 5             # manufacturing grid


def _place(top: db.Cell, name: str, d: Device, shape: Shape, x0: int, y0: int, mirror: bool) -> Placed:
    """Place SHAPE with its Activ from x0 (the left edge before mirroring)
    and its bottom at y0. A mirrored device is the mirror image about the
    cell's centre line of the same device placed at x0 unmirrored: its
    column c0 is then on the right, so c0 is the outer column in both halves."""
    if mirror:
        cols, gates = insert(top, shape, -x0, y0, True)
        return Placed(name, d, cols, gates, -x0 - shape.width, -x0, y0, y0 + shape.height)
    cols, gates = insert(top, shape, x0, y0, False)
    return Placed(name, d, cols, gates, x0, x0 + shape.width, y0, y0 + shape.height)


def draw(sizes: Sizes) -> db.Layout:
    """The layout of leesa_csa for SIZES, as a KLayout Layout."""
    ly = pcells.new_layout()
    top = ly.create_cell(CELL)
    d = {g: sizes.device(CELL, g) for g in GROUPS}
    s = {g: mos_shape(ly, CELL, g, dev, GROUPS[g]) for g, dev in d.items()}

    # Horizontal placement of the left half, by the left edge of each Activ
    # (the right half is its mirror image). NMOS row: MEQ centred on the
    # centre line, then MXL, MML and MIL outwards, Act.b apart.
    if s["eq"].width % (2 * GRID):
        raise LayoutError(f"MEQ is {s['eq'].width} nm wide; centred, its edges fall off the {GRID} nm grid")
    x_eq = -s["eq"].width // 2
    x_cross = x_eq - ACT_SPACE - s["cross"].width
    x_mirror = x_cross - ACT_SPACE - s["mirror"].width
    x_input = x_mirror - ACT_SPACE - s["input"].width
    # PMOS row: M6's innermost drain column straight above MXL's innermost
    # one, so that one Metal1 line joins both to track C.
    k_cross = max(range(1, len(s["cross"].cols), 2))
    k_large = max(range(1, len(s["large"].cols), 2))
    x_large = x_cross + col_centre(s["cross"], k_cross) - col_centre(s["large"], k_large)
    # M7 further out, its innermost drain column straight above MML's
    # outermost one: one Metal1 line joins both to track C as well.
    k_small = max(range(1, len(s["small"].cols), 2))
    x_small = x_mirror + col_centre(s["mirror"], 1) - col_centre(s["small"], k_small)
    if x_small + s["small"].width + ACT_SPACE > x_large:
        raise LayoutError(f"M7 ({s['small'].width} nm wide) and M6 overlap in the PMOS row")
    half = max(-x_input + ACT_SPACE // 2, -x_small + NW_ENC)
    half = round_up(half, WIDTH_STEP // 2)

    # Vertical placement, from the bottom of the VSS tie's pSD at y = 0.
    sub_y0 = PSD_TIE                                    # substrate tie Activ
    sub_psd = sub_y0 + TIE_H + PSD_TIE                  # top of its pSD
    yn0 = sub_psd + PSD_NGATE                           # lowest NMOS Activ bottom
    nmos_h = max(s[g].height for g in ("input", "mirror", "cross", "eq"))
    yn1 = yn0 + nmos_h                                  # NMOS row: Activ top
    y_pad_n = yn1 + BAR_GAP + BAR_H // 2                # gate contacts of the NMOS row
    y_c = y_pad_n                                       # track C
    y_d = y_c + M2_PITCH                                # track D
    y_clk = y_d + VIA_M1 + M1_SPACE + PAD_H // 2        # PMOS gate contacts, clear of the Metal1 ends at track D
    yp0 = y_clk + BAR_GAP + BAR_H // 2                  # PMOS row: Activ bottom
    yp1 = yp0 + max(s[g].height for g in ("small", "large"))
    well_y0 = yp0 - NW_ENC
    tie_y0 = yp1 + PSD_ENC_Y + PSD_TIE                  # n-well tie, clear of the row's pSD (pSD.d1)
    ytop = tie_y0 + TIE_H + TIE_NW

    # The rails.
    pcells.well_tie(ly, top, -half + TIE_NW, half - TIE_NW, sub_y0)
    vss = rect(ly, top, "Metal1", -half, sub_y0, half, sub_y0 + TIE_H)
    rect(ly, top, "pSD", -half, 0, half, sub_psd)
    pcells.well_tie(ly, top, -half + TIE_NW, half - TIE_NW, tie_y0)
    vdd = rect(ly, top, "Metal1", -half, tie_y0, half, tie_y0 + TIE_H)

    vias = Vias(ly, top)
    clock_gates: list[tuple[int, int]] = []   # gate fingers on CLOCK in the PMOS row
    clock_x: list[int] = []                   # x of CLOCK's gate contacts
    dl_box: dict[int, db.Box] = {}
    # Side -1 is the left half (C, DL), +1 the right half (D, DLB).
    for side in (-1, 1):
        mirror = side > 0
        own, other = ("C", "D") if side < 0 else ("D", "C")
        y_own, y_other = (y_c, y_d) if side < 0 else (y_d, y_c)
        n = {-1: ("MIL", "MML", "MXL", "M7", "M6"), 1: ("MIR", "MMR", "MXR", "M8", "M9")}[side]

        def nmos(name: str, g: str, x0: int) -> Placed:
            return _place(top, name, d[g], s[g], x0, yn1 - s[g].height, mirror)

        mi = nmos(n[0], "input", x_input)
        mm = nmos(n[1], "mirror", x_mirror)
        mx = nmos(n[2], "cross", x_cross)
        m7 = _place(top, n[3], d["small"], s["small"], x_small, yp0, mirror)
        m6 = _place(top, n[4], d["large"], s["large"], x_large, yp0, mirror)

        # NMOS sources down to the VSS rail.
        for p in (mi, mm, mx):
            for k in p.even():
                column(ly, top, p, k, vss.top - M1_SPACE // 2)

        # Input diode and mirror: one gate bar; contacts over the input's
        # drain columns, which a Metal1 strap on the contacts joins.
        yb = bar_above(mi)
        if bar_above(mm) != yb:
            raise LayoutError(f"{mi.name} and {mm.name} do not end level; their gate bar needs one height")
        pads = gate_bar(ly, top, mi.gates + mm.gates, yb, [mi.centre(k) for k in mi.odd()])
        for k in mi.odd():
            column(ly, top, mi, k, pads[0].bottom)
        strap = rect(ly, top, "Metal1", min(b.left for b in pads), pads[0].bottom,
                     max(b.right for b in pads), pads[0].top)
        dl_box[side] = strap
        for k in mm.odd():
            column_to_track(vias, own, mm, k, y_own)

        # Cross-coupled device: drains to the own track, the gate contact
        # over the outer source column to the other node's track.
        for k in mx.odd():
            column_to_track(vias, own, mx, k, y_own)
        (pad,) = gate_bar(ly, top, mx.gates, bar_above(mx), [mx.centre(0)])
        pad_to_track(vias, other, pad, y_other)

        # PMOS loads: sources up to the VDD rail, drains down to the own
        # track, gate bars below the Activ, their contacts at y_clk.
        for p in (m7, m6):
            for k in p.even():
                column(ly, top, p, k, vdd.bottom + M1_SPACE // 2)
            for k in p.odd():
                column_to_track(vias, own, p, k, y_own)
        if bar_below(m6) != bar_below(m7) or bar_below(m6) + BAR_H // 2 != y_clk:
            raise LayoutError("the gate bars of the PMOS row are not level with their contacts at y_clk")
        clock_gates += m6.gates
        clock_x.append(m6.centre(0))
        # Small load: its gate contact over the input's outer source column,
        # which runs up on Metal1 to it.
        (pad,) = gate_bar(ly, top, m7.gates, bar_below(m7), [mi.centre(0)])
        column(ly, top, mi, 0, pad.bottom)

    # Equalizer on the centre line: even columns on C, odd ones on D. Its
    # gate bar lies above the Activ, and a GatPoly strip rises from the
    # gate nearest the centre line to the CLOCK bar.
    meq = _place(top, "MEQ", d["eq"], s["eq"], x_eq, yn1 - s["eq"].height, False)
    for k in range(len(meq.cols)):
        if k % 2 == 0:
            column_to_track(vias, "C", meq, k, y_c)
        else:
            column_to_track(vias, "D", meq, k, y_d)
    mid = min(meq.gates, key=lambda gate: (abs(gate[0] + gate[1]), gate[0]))
    x_mid = (mid[0] + mid[1]) // 2
    rect(ly, top, "GatPoly", min(g[0] for g in meq.gates), bar_above(meq),
         max(g[1] for g in meq.gates), bar_above(meq) + BAR_H)
    rect(ly, top, "GatPoly", x_mid - BAR_H // 2, bar_above(meq), x_mid + BAR_H // 2, y_clk)

    # CLOCK: one GatPoly bar at the level of the PMOS gate bars joins the
    # gates of M6, M9 and MEQ, with a contact over the outer column of M6
    # and one over that of M9.
    clock_pads = gate_bar(ly, top, clock_gates, y_clk - BAR_H // 2, clock_x)

    # Tracks C and D.
    for net, y in (("C", y_c), ("D", y_d)):
        t = track(ly, top, y, vias.xs(net, y))
        label(ly, top, "Metal2", net, db.Box(t.left, t.bottom, t.left + M2_W, t.top))

    # Ports on Metal1: the data lines on the input diodes' straps, the rails.
    for side, net in ((-1, "DL"), (1, "DLB")):
        b = dl_box[side]
        label(ly, top, "Metal1", net, db.Box(b.left, b.bottom, b.left + PAD_W, b.top))
    label(ly, top, "Metal1", "CLOCK", min(clock_pads, key=lambda b: b.left))
    label(ly, top, "Metal1", "VSS", db.Box(vss.left, vss.bottom, vss.left + M2_W, vss.top))
    label(ly, top, "Metal1", "VDD", db.Box(vdd.left, vdd.bottom, vdd.left + M2_W, vdd.top))

    # One n-well over the PMOS row and the VDD tie, and one pSD over the row.
    rect(ly, top, "NWell", -half, well_y0, half, ytop)
    rect(ly, top, "pSD", -half, yp0 - PSD_ENC_Y, half, yp1 + PSD_ENC_Y)
    pcells.check_outline(top, db.Box(-half, 0, half, ytop))
    return ly


def main(argv: list[str] | None = None) -> int:
    return pcells.generator_main(CELL, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
