# Fine bank layout from the kit's device generators

import math
import re
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "spice" / "fine_bank.sp"
# klayout -zz -r layout/fine_bank.py -rd out=PATH, with KLAYOUT_PATH at the kit's klayout folder
OUT = Path(globals().get("out", str(ROOT / "build" / "layout" / "fine_bank.gds")))

GRID = 0.005  # manufacturing grid, um

# Units from the bottom of the bank up: the three prop units, then rows of four
# units of one kind, one of each tracking group (base, coarse bit 3, 4 and 5): the
# seven thermometer units, then bits 2, 1 and 0. The groups take turns in the row's
# order, so that a gradient along the bank moves every group alike, and the largest
# units, whose swaps kick the phase most, get the shortest code lines.
GROUP_FIRST = (0, 11, 21, 32)  # each group's bit 0 unit; bits 1 and 2 and thermometer units follow
PROP_UNITS = [10, 31, 42]
ROWS = [3 + j for j in range(7)] + [2, 1, 0]  # offsets in a group: thermometer units 0 to 6, bits 2 to 0
ORDER = PROP_UNITS + [first + offset
                      for row, offset in enumerate(ROWS)
                      for first in (GROUP_FIRST if row % 2 == 0 else GROUP_FIRST[::-1])]
UNITS = len(ORDER)

# Fixed tracks, um, measured outward from the axis (u) on each side
STRAP = 1.2  # vss strap under each tile: Metal1 with a substrate tie at the axis
GATE_GAP = 1.6  # switch active to the boundary of the unit's two strips, room for the gate pads
PAD_OFFSET = 0.45  # gate pad centre from that boundary
TRACK0 = 0.9  # first code line track
TRACK_PITCH = 0.84  # 0.2 um lines on each metal, a vss shield midway between each two
TRACK_WIDTH = 0.2
TRACKS = 22  # per side and metal: Metal3 carries the 22 lowest units' lines, Metal4 the 21 above
LINE_METALS = ("Metal3", "Metal4")
# Metal4's tracks sit half a pitch from Metal3's, so that no line runs over another. A
# line's via stack lands on the metals below it above the last of their lines' ends,
# where they are free.
SHIELD_U = 19.22  # Metal2 vss plane over the channel, between the lines and the plates' drain straps
SHIELD_GAP = 1.1  # the plane stops this far from each unit's gate pads, where the line vias pass
VIA_U = 20.32  # plate via stack, Metal1 to TopMetal1
PLATE_LOAD_U = 21.57  # Cx column, vss bottom plates
TM1_MIN = 1.64  # TopMetal1 width and space
MIM_TO_MIM = 1.45  # two Metal5 bottom plates of 0.6 um enclosure at 0.25 um space
BUS_WIDTH = 3.0  # Metal5 tank bus
STRIP_MIN = 5.2  # two plates of Cx at most 3.39 um with TopMetal1's space between
# A TopMetal1 vss shield over each strap keeps a unit's plates from the next unit's. Without
# it two adjacent plates couple by 0.3 fF, so that two neighbours live together weigh up to
# 7 aF more than each alone, half a code of the coarse bit 3 group.
PLATE_TO_STRAP = TM1_MIN + TM1_MIN / 2 - STRAP / 2  # a plate's edge from the strap, past the shield


def snap(value):
    return round(value / GRID) * GRID


def up(value):
    return math.ceil(value / GRID - 1e-9) * GRID


# Sizes from the schematic, where scripts/bank_sizes.py writes them on the grid

UNIT = re.compile(r"^XU(\d+) .* fine_unit .* lb=(\S+) ax=(\S+) wsw=(\S+)")
WC = re.compile(r"^\.param wc=([0-9.]+)", re.M)
LA = re.compile(r"^\.param la=([0-9.]+)", re.M)


def unit_sizes():
    """{unit: sizes in um} as the schematic gives them."""
    text = SCHEMATIC.read_text()
    wc, la = float(WC.search(text)[1]), float(LA.search(text)[1])
    sizes = {}
    for line in text.splitlines():
        if match := UNIT.match(line):
            lb, ax, wsw = map(float, match.groups()[1:])
            sizes[int(match[1])] = {"wc": wc, "la": la, "lb": lb, "ax": ax, "wsw": wsw}
    if sorted(sizes) != list(range(UNITS)):
        raise SystemExit(f"fine_bank.py: the schematic holds units {sorted(sizes)}, not 0 to {UNITS - 1}")
    for size in sizes.values():
        if any(abs(value / GRID - round(value / GRID)) > 1e-6 for value in size.values()):
            raise SystemExit(f"fine_bank.py: a unit size is off the {GRID} um grid: {size}")
    return sizes


# Drawing

class Bank:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("fine_bank")
        self.variants = {}
        self.straps = []
        self.lines = {}  # (side, metal, u): the line's end and its via's height

    def layer(self, name):
        numbers = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
                   "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
                   "MIM": (36, 0), "PolyRes": (128, 0)}
        return self.layout.layer(*numbers[name])

    def box(self, layer, x0, y0, x1, y1):
        """A rectangle in um, corners in any order, on the grid."""
        x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
        box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(layer)).insert(box)

    def side_box(self, side, layer, u0, y0, u1, y1):
        """A rectangle on one tank side: side -1 draws at x = -u (ta), +1 at x = u (tb)."""
        self.box(layer, side * u0, y0, side * u1, y1)

    def label(self, layer, text, x, y):
        number = self.layout.get_info(self.layer(layer)).layer
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, x, y))

    def device(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
            if self.variants[key] is None:
                raise SystemExit(f"fine_bank.py: the kit has no device generator {name}")
        return self.variants[key]

    def place(self, cell, rotation, anchor, x, y, side=1):
        """Place cell turned by rotation (degrees) so that its anchor layer's lower left corner, on the tb
        side, lands at (x, y); side -1 mirrors the placement about the axis."""
        turn = pya.DCplxTrans(1, rotation, False, 0, 0)
        anchored = pya.Region(cell.begin_shapes_rec(self.layer(anchor))).bbox().to_dtype(self.layout.dbu)
        corner = anchored.transformed(turn)
        trans = pya.DCplxTrans(1, 0, False, snap(x) - corner.left, snap(y) - corner.bottom) * turn
        if side < 0:
            trans = pya.DCplxTrans(1, 180, True, 0, 0) * trans  # mirror about the y axis
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def draw():
    sizes = unit_sizes()
    bank = Bank()
    ax_max = max(size["ax"] for size in sizes.values())
    lb_max = max(size["lb"] for size in sizes.values())
    load_end = up(PLATE_LOAD_U + ax_max + 0.6)  # outer edge of the Cx column's Metal5
    mim_u = up(PLATE_LOAD_U + ax_max + MIM_TO_MIM)  # inner edge of every Ca and Cb
    bus_u = up(mim_u + lb_max + 0.6 + 0.5)
    edge_u = bus_u + BUS_WIDTH
    shield = (VIA_U - TM1_MIN, up(mim_u + lb_max + 0.56))  # the straps' TopMetal1 shield, short of the bus
    # Each strip holds its plate at the same place from the boundary, and room for the shield outside it
    cores = {unit: up(max(STRIP_MIN, size["wsw"] + GATE_GAP + 0.5)) for unit, size in sizes.items()}
    heights = {unit: up(max(cores[unit], PLATE_TO_STRAP + max(cores[unit] / 2 + max(size["ax"] / 2 + 0.06, TM1_MIN / 2),
                                                              GATE_GAP + size["wsw"] / 2 + TM1_MIN / 2)))
               for unit, size in sizes.items()}

    y = 0.0
    for position, unit in enumerate(ORDER):
        size, strip = sizes[unit], heights[unit]
        draw_strap(bank, y, edge_u, ax_max, shield)
        boundary = y + STRAP + strip  # between the unit's Cb strip (below) and Ca strip (above)
        mids = {below: snap(boundary - GATE_GAP - size["wsw"] / 2 if below else boundary + GATE_GAP + size["wsw"] / 2)
                for below in (False, True)}
        for plate, below in (("Ca", False), ("Cb", True)):
            centre = snap(boundary - cores[unit] / 2 if below else boundary + cores[unit] / 2)
            strap_edge = y + STRAP if below else boundary + strip
            length = size["lb"] if plate == "Cb" else size["la"]
            # Bias the ta plates to vss, and the tb side's Ca plate to its Cb plate
            draw_plate(bank, -1, size, centre, mids[below], length, mim_u, bus_u, strap_edge)
            if below:
                draw_plate(bank, 1, size, centre, mids[below], length, mim_u, bus_u, None)
            else:
                draw_plate(bank, 1, size, centre, mids[below], length, mim_u, bus_u, mids[True])
            draw_switch(bank, size["wsw"], boundary, below)
        draw_lines(bank, unit, position, boundary)
        # Shield the lines from the plates' drain straps with a vss plane, tied at the straps
        bank.box("Metal2", -SHIELD_U, y, SHIELD_U, boundary - SHIELD_GAP)
        bank.box("Metal2", -SHIELD_U, boundary + SHIELD_GAP, SHIELD_U, boundary + strip + STRAP)
        y = boundary + strip
    draw_strap(bank, y, edge_u, ax_max, shield)
    top = y + STRAP

    # Fence the channel's lines from the plates' via stacks on the lines' metals, tied to the plane
    for side in (-1, 1):
        for metal in LINE_METALS:
            bank.side_box(side, metal, SHIELD_U - 0.2, 0, SHIELD_U, top)
    draw_fence_ties(bank, top)
    draw_shields(bank, top)

    # the Cx column, whose Metal5 joins every strap, the tank buses, full height, and the ports
    for side, name in ((-1, "ta"), (1, "tb")):
        bank.side_box(side, "Metal5", PLATE_LOAD_U - 0.6, 0, load_end, top)
        bank.side_box(side, "Metal5", bus_u, 0, edge_u, top)
        bank.label("Metal5", name, side * (bus_u + BUS_WIDTH / 2), top - 1.0)
    bank.label("Metal1", "vss", 0, STRAP / 2)
    # vdd reaches no device of the bank; its port is kept for the decks that feed it
    bank.box("Metal1", -edge_u, -1.4, -edge_u + 1.0, -0.8)
    bank.label("Metal1", "vdd", -edge_u + 0.5, -1.1)
    return bank


def draw_fence_ties(bank, top):
    """Vias from each fence down to the vss plane, at every strap."""
    for y in bank.straps:
        for side in (-1, 1):
            for via in ("Via2", "Via3"):
                bank.side_box(side, via, SHIELD_U - 0.195, y + STRAP / 2 - 0.095, SHIELD_U - 0.005, y + STRAP / 2 + 0.095)


def draw_strap(bank, y, edge_u, ax_max, shield):
    """A vss strap: Metal1 across the bank, a substrate tie at the axis, the Cx column's via stacks and
    the TopMetal1 shield between the plates on either side, tied down to the Cx column's Metal5."""
    bank.straps.append(y)
    bank.box("Metal1", -edge_u, y, edge_u, y + STRAP)
    for step in range(int(SHIELD_U - 0.6)):
        u = 0.6 + step
        for side in (-1, 1):
            bank.side_box(side, "Via1", u - 0.095, y + STRAP / 2 - 0.095, u + 0.095, y + STRAP / 2 + 0.095)
    tie = bank.device("ptap1", w="2u", l="0.78u")
    bank.place(tie, 0, "Activ", -1.0, y + STRAP / 2 - 0.39)
    stack = bank.device("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    for side in (-1, 1):
        bank.place(stack, 0, "Metal1", snap(PLATE_LOAD_U + ax_max / 2 - 0.35), y + STRAP / 2 - 0.31, side)
    column = snap(PLATE_LOAD_U + ax_max / 2)
    for side in (-1, 1):
        bank.side_box(side, "TopMetal1", shield[0], y + STRAP / 2 - TM1_MIN / 2, shield[1], y + STRAP / 2 + TM1_MIN / 2)
        for offset in (-0.6, 0.6):
            bank.side_box(side, "TopVia1", column + offset - 0.21, y + STRAP / 2 - 0.21, column + offset + 0.21,
                          y + STRAP / 2 + 0.21)


def draw_plate(bank, side, size, centre, switch_mid, length, mim_u, bus_u, bias_end):
    """One plate of one unit on one tank side: its Ca or Cb, its load Cx, its via stack and its bias.

    bias_end is the height where the bias resistor's outer end lands: a vss strap's edge, or the
    middle of the plate's partner on the same side, whose Metal1 runs out to meet it. None draws
    no resistor, only that Metal1.
    """
    ax, wc = size["ax"], size["wc"]
    # via stack from the switch's Metal1 up to the plate, level with the switch's middle
    stack = bank.device("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    bank.place(stack, 0, "Metal1", VIA_U - 0.35, snap(switch_mid - 0.31), side)
    bank.side_box(side, "Metal1", 0.175, switch_mid - 0.25, VIA_U, switch_mid + 0.25)  # switch to the stack
    # Cx, plate to vss; its Metal5 is the vss column, which runs the bank's height
    load = bank.device("cmim", w=f"{ax:.3f}u", l=f"{ax:.3f}u")
    bank.place(load, 0, "MIM", PLATE_LOAD_U, snap(centre - ax / 2), side)
    # Ca or Cb, plate to tank: w = 1.14 um across the strip, the length along it
    cap = bank.device("cmim", w=f"{wc:.3f}u", l=f"{length:.3f}u")
    bank.place(cap, 90, "MIM", mim_u, snap(centre - wc / 2), side)
    bank.side_box(side, "Metal5", mim_u + length, centre - 0.5, bus_u, centre + 0.5)  # bottom plate to the bus
    # the plate: TopMetal1 over Cx, over Ca or Cb and over the via stack
    half = max(ax / 2 + 0.06, TM1_MIN / 2)
    bank.side_box(side, "TopMetal1", PLATE_LOAD_U - 0.06, centre - half, PLATE_LOAD_U + ax + 0.06, centre + half)
    bank.side_box(side, "TopMetal1", PLATE_LOAD_U + ax, centre - TM1_MIN / 2, mim_u + length + 0.06,
                  centre + TM1_MIN / 2)
    bank.side_box(side, "TopMetal1", VIA_U - TM1_MIN / 2, switch_mid - TM1_MIN / 2, PLATE_LOAD_U,
                  switch_mid + TM1_MIN / 2)
    # bias resistor, along the strip under Cx, from the stack out to its end's wire
    inner = VIA_U + 0.45
    outer = inner + 0.41 + 8.0 + 0.15
    if bias_end is None:
        bank.side_box(side, "Metal1", VIA_U, switch_mid - 0.23, outer + 0.26, switch_mid + 0.23)
        return
    resistor = bank.device("rhigh", w="0.5u", l="8u")
    bank.place(resistor, 270, "PolyRes", inner + 0.41, snap(switch_mid - 0.25), side)
    bank.side_box(side, "Metal1", VIA_U, switch_mid - 0.23, inner + 0.3, switch_mid + 0.23)
    bank.side_box(side, "Metal1", outer, switch_mid, outer + 0.26, bias_end)
    # Cover the body with its outer end's Metal1. The extractor leaves the body a node of its own,
    # which otherwise couples to the plates and the tank above it and slows every transient.
    bank.side_box(side, "Metal1", inner + 0.48, switch_mid - 0.4, outer + 0.26, switch_mid + 0.4)


def draw_switch(bank, wsw, boundary, below):
    """A floating switch across the axis, its gate poly led to a contacted pad at the strips' boundary."""
    switch = bank.device("nmos", w=f"{wsw:.3f}u", l="0.13u", ng="1")
    if below:
        bottom, pad = boundary - GATE_GAP - wsw, boundary - PAD_OFFSET
        bank.box("GatPoly", -0.065, boundary - GATE_GAP + 0.1, 0.065, pad)
    else:
        bottom, pad = boundary + GATE_GAP, boundary + PAD_OFFSET
        bank.box("GatPoly", -0.065, pad, 0.065, boundary + GATE_GAP - 0.1)
    bank.place(switch, 0, "Activ", -0.405, bottom)
    bank.box("GatPoly", -0.17, pad - 0.17, 0.17, pad + 0.17)
    bank.box("Cont", -0.08, pad - 0.08, 0.08, pad + 0.08)
    bank.box("Metal1", -0.13, pad - 0.13, 0.13, pad + 0.13)


def draw_lines(bank, unit, position, boundary):
    """The unit's on line (to its Cb switch, ta side of the axis) and off line (to its Ca switch, tb side).

    Both run down their tracks to the bottom edge. The on line's pad is 0.9 um nearer the edge, so it
    runs on for 0.9 um past its via and the two lines have the same length and load.
    """
    level, track = divmod(position, TRACKS)
    metal = LINE_METALS[level]
    u = TRACK0 + TRACK_PITCH * (track + level / 2)
    for name, side, pad in ((f"on{unit}", -1, boundary - PAD_OFFSET), (f"off{unit}", 1, boundary + PAD_OFFSET)):
        # Metal1 from the gate pad out to the track, and the vias up to the line
        bank.side_box(side, "Metal1", 0, pad - 0.12, u + 0.145, pad + 0.12)
        bank.side_box(side, "Via1", u - 0.095, pad - 0.095, u + 0.095, pad + 0.095)
        for below, via in zip(("Metal2",) + LINE_METALS[:level], ("Via2", "Via3")):
            bank.side_box(side, below, u - 0.1, pad - 0.38, u + 0.1, pad + 0.38)  # 0.15 um2, Metal2 to 4's least area
            bank.side_box(side, via, u - 0.095, pad - 0.095, u + 0.095, pad + 0.095)
        end = boundary + PAD_OFFSET + 0.145
        bank.side_box(side, metal, u - TRACK_WIDTH / 2, 0, u + TRACK_WIDTH / 2, end)
        bank.label(metal, name, side * u, 0.1)
        bank.lines[(side, metal, round(u, 3))] = (end, pad)


def draw_shields(bank, top):
    """vss shields in every line slot on Metal3 and Metal4 where no line runs, tied down at the straps.

    A line on Metal3 has shields beside it and a shield above it on Metal4, and the reverse for a
    line on Metal4, so no line faces another. A Metal3 shield stops clear of the via of the Metal4
    line above it.
    """
    slots = [(metal, round(TRACK0 + TRACK_PITCH * (track + level / 2), 3))
             for level, metal in enumerate(LINE_METALS) for track in range(TRACKS)
             if TRACK0 + TRACK_PITCH * (track + level / 2) < SHIELD_U - 0.6]  # clear of the fence
    for side in (-1, 1):
        for line_metal, u in slots:
            line = bank.lines.get((side, line_metal, u))
            pieces = {}
            for metal in LINE_METALS:
                if line and metal == line_metal:
                    pieces[metal] = [(line[0] + 0.25, top)]
                elif line and LINE_METALS.index(metal) < LINE_METALS.index(line_metal):
                    pad = line[1]
                    pieces[metal] = [(0.0, pad - 0.63), (pad + 0.63, top)]
                else:
                    pieces[metal] = [(0.0, top)]
            for metal, spans in pieces.items():
                for low, high in spans:
                    if high - low > STRAP:
                        bank.side_box(side, metal, u - TRACK_WIDTH / 2, low, u + TRACK_WIDTH / 2, high)
            # Tie each shield down at every strap that it crosses
            for y in bank.straps:
                tie = y + STRAP / 2 + 0.3
                covered = {metal: any(low + 0.1 < tie < high - 0.1 for low, high in spans if high - low > STRAP)
                           for metal, spans in pieces.items()}
                if covered["Metal3"]:
                    bank.side_box(side, "Via2", u - 0.095, tie - 0.095, u + 0.095, tie + 0.095)
                    if covered["Metal4"]:
                        bank.side_box(side, "Via3", u - 0.095, tie - 0.095, u + 0.095, tie + 0.095)


bank = draw()
OUT.parent.mkdir(parents=True, exist_ok=True)
bank.layout.write(str(OUT))
box = bank.top.dbbox()
print(f"fine_bank.py: wrote {OUT}, {box.width():.2f} x {box.height():.2f} um")
