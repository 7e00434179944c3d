"""Shared helpers of the layout generators, every length in integer nm (database unit 1 nm)."""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..sizes import Device, SizesError


class LayoutError(RuntimeError):
    """A sizing that the generator cannot draw, or a PCell that drew something unexpected."""


DBU_UM = 0.001
TECH = "sg13g2"
LIB = "SG13_dev"

# GDS layer and datatype (0 drawing, 2 pin, 25 text)
LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
}

# Kit rules of the helpers, nm
CONT = 160          # Cnt.a: contact size
VIA = 190           # V1.a, Vn.a: via size
M1_ENC = 10         # V1.c: Metal1 enclosure of Via1
M1_END = 50         # M1.c1, V1.c1: Metal1 endcap enclosure of Cont and Via1
MN_ENC = 5          # M2.c, Vn.c: Metal2 and Metal3 enclosure of a via
MN_END = 50         # M2.c1, Vn.c1: their endcap enclosure
POLY_ENC = 70       # Cnt.d: GatPoly enclosure of Cont
CNT_PITCH = 340     # Cnt.a + Cnt.b
CNT_ENC = 70        # Cnt.c: Activ enclosure of Cont
TIE_H = 300         # well tie Activ height: one Cont with CNT_ENC on both sides
TIE_NW = 240        # NW.e: NWell enclosure of an n-well tie

# Kit rules of placement, nm
ACT_SPACE = 210     # Act.b
NW_ENC = 310        # NW.c: NWell enclosure of P+Activ
PSD_ENC_Y = 300     # pSD.i: pSD enclosure of a PFET gate
PSD_TIE = 30        # pSD.c1: pSD enclosure of P+Activ in PWell; pSD.d1: pSD space to N+Activ in NWell
SUB_NW = 240        # NW.f: NWell space to a substrate tie
PSD_NGATE = 300     # pSD.j: pSD space to an NFET gate
NW_GAP = 1800       # NW.b1: p-well between n-wells of different nets

# Grids, nm
GRID = 5            # manufacturing grid
EDGE_GRID = 10      # a cell outline's edges are multiples of it

DEVICE = "device"   # instance property that names a placed transistor

_loaded = False


def load_library() -> None:
    """Import the kit's PCell library SG13_dev into KLayout, once."""
    global _loaded
    if _loaded:
        return
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set; the SG13_dev PCells live under $PDK_ROOT/ihp-sg13g2")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for p in (path, path / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers the library SG13_dev)
    except ImportError as e:
        raise LayoutError(f"the kit's PCell library {LIB} does not load from {path}: {e}") from None
    if db.Library.library_by_name(LIB) is None:
        raise LayoutError(f"the kit's PCell library {LIB} did not load from {path}")
    _loaded = True


def new_layout() -> db.Layout:
    load_library()
    layout = db.Layout()
    layout.dbu = DBU_UM
    layout.technology_name = TECH
    return layout


def layer(layout: db.Layout, name: str) -> int:
    return layout.layer(*LAYERS[name])


def mos_cell(layout: db.Layout, device: Device) -> db.Cell:
    """The SG13_dev nmos or pmos PCell variant for the device, parameters as strings."""
    params = {"w": f"{device.w:.4f}".rstrip("0").rstrip(".") + "u",
              "l": f"{device.l:.4f}".rstrip("0").rstrip(".") + "u",
              "ng": str(device.ng)}
    cell = layout.create_cell(device.model, LIB, params)
    if cell is None:
        raise LayoutError(f"the PCell {LIB}.{device.model} gave no cell for {params}")
    return cell


@dataclass
class Shape:
    """One PCell variant's geometry in its own nm, Activ from (0, 0)."""
    cell: db.Cell
    width: int
    height: int
    columns: list[tuple[int, int]]
    gates: list[tuple[int, int]]


@dataclass
class Placed:
    """A transistor placed in the cell: its columns and gates in cell nm."""
    name: str
    device: Device
    columns: list[tuple[int, int]]   # x ranges of the source/drain Metal1 columns, left first
    gates: list[tuple[int, int]]  # x ranges of the gate fingers
    x0: int                       # Activ left, right, bottom, top
    x1: int
    y0: int
    y1: int

    def centre(self, k: int) -> int:
        return (self.columns[k][0] + self.columns[k][1]) // 2

    def even(self) -> list[int]:
        return list(range(0, len(self.columns), 2))

    def odd(self) -> list[int]:
        return list(range(1, len(self.columns), 2))


def mos_shape(layout: db.Layout, cell_name: str, group: str, device: Device, model: str) -> Shape:
    """The PCell variant of DEVICE of group GROUP in cell CELL_NAME, which
    must have MODEL. The variant must draw one contact column more than it
    has gates."""
    if device.model != model:
        raise SizesError(f"[{cell_name}.{group}] must be {model}, not {device.model}")
    cell = mos_cell(layout, device)
    active = db.Region(cell.begin_shapes_rec(layer(layout, "Activ"))).bbox()
    if active.left != 0 or active.bottom != 0:
        raise LayoutError(f"the {device.model} PCell put its Activ at {active}, not at the origin")

    columns = sorted({(box.left, box.right) for box in shapes_of(layout, cell, "Metal1")})
    gates = sorted({(box.left, box.right) for box in shapes_of(layout, cell, "GatPoly")})
    contacts = shapes_of(layout, cell, "Cont")
    if len(columns) != device.ng + 1 or len(gates) != device.ng or len({c.left for c in contacts}) != device.ng + 1:
        raise LayoutError(f"[{cell_name}.{group}]: the {device.model} PCell with ng={device.ng} drew "
                          f"{len(columns)} contact columns and {len(gates)} gates; a finger without contacts "
                          f"breaks the layout")
    return Shape(cell, active.width(), active.height(), columns, gates)


def column_centre(shape: Shape, k: int) -> int:
    """The x centre of column k of SHAPE, in the PCell's own nm."""
    return (shape.columns[k][0] + shape.columns[k][1]) // 2


def insert(top: db.Cell, shape: Shape, dx: int, y0: int, mirror: bool,
           name: str | None = None) -> tuple[list[tuple[int, int]], list[tuple[int, int]]]:
    """Insert SHAPE into TOP with its origin at (dx, y0), mirrored about x = dx
    if MIRROR. Returns the x ranges of its columns and of its gates in TOP.

    NAME, if given, is kept as the instance's property DEVICE for checks of
    the drawn layout; it is not written to GDS."""
    trans = db.Trans(db.Trans.M90, dx, y0) if mirror else db.Trans(dx, y0)
    instance = top.insert(db.CellInstArray(shape.cell.cell_index(), trans))
    if name is not None:
        instance.set_property(DEVICE, name)
    if mirror:
        return [(dx - r, dx - l) for l, r in shape.columns], [(dx - r, dx - l) for l, r in shape.gates]
    return [(dx + l, dx + r) for l, r in shape.columns], [(dx + l, dx + r) for l, r in shape.gates]


def round_up(x: int, grid: int) -> int:
    """x rounded up to a multiple of GRID."""
    return -(-x // grid) * grid


def shapes_of(layout: db.Layout, cell: db.Cell, name: str) -> list[db.Box]:
    """The distinct boxes that CELL holds on layer NAME, sorted by x then y."""
    region = db.Region(cell.begin_shapes_rec(layer(layout, name)))
    boxes = {(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each())}
    return [db.Box(*box) for box in sorted(boxes)]


def rect(layout: db.Layout, cell: db.Cell, name: str, x0: int, y0: int, x1: int, y1: int) -> db.Box:
    box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(layout, name)).insert(box)
    return box


def _via(layout: db.Layout, cell: db.Cell, x: int, y: int, cut: str,
         lower: tuple[str, int, int, bool], upper: tuple[str, int, int, bool]) -> None:
    """A via CUT centred on (x, y) with its two metal enclosures.

    Each metal is (layer, endcap, enclosure, horizontal): the endcap lies along
    the metal's direction and the plain enclosure across it.
    """
    half = VIA // 2
    rect(layout, cell, cut, x - half, y - half, x + half, y + half)
    for metal, end, enclosure, horizontal in (lower, upper):
        extend_x, extend_y = (end, enclosure) if horizontal else (enclosure, end)
        rect(layout, cell, metal, x - half - extend_x, y - half - extend_y, x + half + extend_x, y + half + extend_y)


def via1(layout: db.Layout, cell: db.Cell, x: int, y: int, m1_horizontal: bool = True,
         m2_horizontal: bool = True) -> None:
    """A Via1 centred on (x, y), with its Metal1 and Metal2 enclosures."""
    _via(layout, cell, x, y, "Via1", ("Metal1", M1_END, M1_ENC, m1_horizontal),
         ("Metal2", MN_END, MN_ENC, m2_horizontal))


def via2(layout: db.Layout, cell: db.Cell, x: int, y: int, m2_horizontal: bool = True,
         m3_horizontal: bool = False) -> None:
    """A Via2 centred on (x, y), with its Metal2 and Metal3 enclosures."""
    _via(layout, cell, x, y, "Via2", ("Metal2", MN_END, MN_ENC, m2_horizontal),
         ("Metal3", MN_END, MN_ENC, m3_horizontal))


def poly_contact(layout: db.Layout, cell: db.Cell, x: int, y: int) -> None:
    """A Cont centred on (x, y) with its GatPoly head (Cnt.d) and nothing on Metal1."""
    half = CONT // 2
    rect(layout, cell, "Cont", x - half, y - half, x + half, y + half)
    rect(layout, cell, "GatPoly", x - half - POLY_ENC, y - half - POLY_ENC, x + half + POLY_ENC, y + half + POLY_ENC)


def label(layout: db.Layout, cell: db.Cell, metal: str, text: str, box: db.Box) -> None:
    """A port: its name as text on METAL's text purpose at the centre of BOX,
    and BOX on METAL's pin purpose. BOX lies on drawn metal of the port's net."""
    cell.shapes(layer(layout, f"{metal}.pin")).insert(box)
    cell.shapes(layer(layout, f"{metal}.text")).insert(db.Text(text, db.Trans(box.center())))


def well_tie(layout: db.Layout, cell: db.Cell, x0: int, x1: int, y0: int) -> db.Box:
    """An n-well tie drawn as plain shapes: Activ outside pSD from x0 to x1
    and TIE_H high from y0, a row of Cont, and Metal1 over them with the
    M1.c1 endcap at both ends. The caller's NWell must enclose the Activ by
    TIE_NW and its pSD keep 0.03 um away (pSD.d1). Returns the Metal1."""
    rect(layout, cell, "Activ", x0, y0, x1, y0 + TIE_H)
    count = (x1 - x0 - 2 * CNT_ENC - CONT) // CNT_PITCH + 1
    if count < 1:
        raise LayoutError(f"a well tie {x1 - x0} nm long holds no contact")
    start = (x0 + x1) // 2 - ((count - 1) * CNT_PITCH + CONT) // 2
    cy = y0 + TIE_H // 2
    for i in range(count):
        cx = start + i * CNT_PITCH
        rect(layout, cell, "Cont", cx, cy - CONT // 2, cx + CONT, cy + CONT // 2)
    return rect(layout, cell, "Metal1", start - M1_END, cy - CONT // 2,
                start + (count - 1) * CNT_PITCH + CONT + M1_END, cy + CONT // 2)


def substrate_tie(layout: db.Layout, cell: db.Cell, x0: int, x1: int, y0: int) -> db.Box:
    """A substrate tie drawn as plain shapes: p+ Activ from x0 to x1 and
    TIE_H high from y0 in a pSD that encloses it by PSD_TIE, with the
    contacts and Metal1 of well_tie. The caller keeps every NWell SUB_NW
    away. Returns the Metal1."""
    rect(layout, cell, "pSD", x0 - PSD_TIE, y0 - PSD_TIE, x1 + PSD_TIE, y0 + TIE_H + PSD_TIE)
    return well_tie(layout, cell, x0, x1, y0)


def check_outline(top: db.Cell, outline: db.Box) -> None:
    """Raise LayoutError where the bounding box of TOP is not OUTLINE."""
    if top.bbox() != outline:
        raise LayoutError(f"{top.name} spans {top.bbox()}, not its outline {outline}")


def write_gds(layout: db.Layout, cell: str, out_dir: Path) -> Path:
    """Write a drawn layout to OUT_DIR/CELL.gds."""
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.gds"
    layout.write(str(path))
    return path


def generator_main(cell: str, draw, argv: list[str] | None = None) -> int:
    """The command line of a cell's generator: python3 -m leesa.layout.NAME --sizes FILE --out DIR."""
    import argparse

    from ..sizes import load
    module = cell.removeprefix("leesa_")
    parser = argparse.ArgumentParser(prog=f"python3 -m leesa.layout.{module}",
                                     description=f"Writes the layout of {cell} from the sizes file.")
    parser.add_argument("--sizes", type=Path, default=Path("design/sizes.toml"),
                        help="sizes file (default design/sizes.toml)")
    parser.add_argument("--out", type=Path, default=Path("build/gds"), help="output folder (default build/gds)")
    args = parser.parse_args(argv)

    try:
        path = write_gds(draw(load(args.sizes)), cell, args.out)
    except (SizesError, LayoutError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1

    layout = db.Layout()
    layout.read(str(path))
    bbox = layout.top_cell().dbbox()
    print(f"{path}: {bbox.width():.3f} um x {bbox.height():.3f} um = {bbox.area():.2f} um2")
    return 0
