import math
from dataclasses import dataclass, field

from devices import Box, rect, snap

# DEVICES
DEVICES = {
    "nfet_01v8": {"implant": "nsdm", "tap_implant": "psdm", "vt": None, "lmin": 0.15},
    "pfet_01v8": {"implant": "psdm", "tap_implant": "nsdm", "vt": None, "lmin": 0.15},
    "pfet_01v8_lvt": {"implant": "psdm", "tap_implant": "nsdm", "vt": "lvtn", "lmin": 0.35},
}

# FRONT-END RULES
DIFF_COLUMN = 0.29               # contacted diffusion between gates and at the row ends
LICON = 0.17
LICON_SPACE = 0.17
LICON_END = 0.06                 # licon.5c, along the column
GATE_OVERHANG = 0.13             # poly.8
IMPLANT_ENCLOSURE = 0.125        # psdm.4, nsdm.4
WELL_ENCLOSURE = 0.18            # diff/tap.8
VT_ENCLOSURE = 0.18              # lvtn over the gate
WMIN = 0.42                      # diff/tap.2

# Gate head: a poly bar beyond the diffusion carrying one row of licons under npc.
BAR_START = 0.13                 # diffusion edge to bar
BAR_LICON = 0.30                 # diffusion edge to the bar's licons, above licon.9 and licon.14
BAR_ENCLOSURE = 0.08             # licon.8a
NPC_ENCLOSURE = 0.10

MCON = 0.17
MCON_SPACE = 0.19
MCON_M1_SIDE = 0.045             # with a 0.26 met1 column, also the via1 landing width
MCON_M1_END = 0.06
LI_END = 0.08                    # li.5

VIA = 0.15
VIA_SPACE = 0.17
VIA_M1_SIDE = 0.055
VIA_END = 0.085
VIA2 = 0.20
VIA2_SPACE = 0.20
VIA2_M2_SIDE = 0.04
VIA2_M3 = 0.065
METAL_COLUMN = 0.26              # met1 over a diffusion column
TRACK = 0.28                     # met2 that takes via1 and via2 without pads


def _line(start, stop, size, space, end=0.0):
    """Centres of cuts of one size between start and stop, the outer ones end away from the limits."""
    length = stop - start - 2 * end
    pitch = size + space
    count = max(1, math.floor((length - size) / pitch + 1e-9) + 1)
    first = start + end + (length - (count - 1) * pitch) / 2
    return [snap(first + index * pitch) for index in range(count)]


def _square(cell, layer, x, y, size):
    half = size / 2
    return rect(cell, layer, Box(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))


def contact_column(cell, box):
    """Licons, li1, mcons and met1 over one diffusion column; box is the column's diffusion."""
    x = (box.x0 + box.x1) / 2
    for y in _line(box.y0, box.y1, LICON, LICON_SPACE, LICON_END):
        _square(cell, "licon", x, y, LICON)
    centres = _line(box.y0, box.y1, LICON, LICON_SPACE, LICON_END)
    li = Box(x - LICON / 2, centres[0] - LICON / 2 - LI_END, x + LICON / 2, centres[-1] + LICON / 2 + LI_END)
    rect(cell, "li1", li)
    mcons = _line(li.y0, li.y1, MCON, MCON_SPACE)
    for y in mcons:
        _square(cell, "mcon", x, y, MCON)
    metal = Box(x - METAL_COLUMN / 2, mcons[0] - MCON / 2 - MCON_M1_END, x + METAL_COLUMN / 2,
                mcons[-1] + MCON / 2 + MCON_M1_END)
    return rect(cell, "met1", metal)


def poly_contacts(cell, bar_x0, bar_x1, y):
    """One row of poly licons at height y (their lower edge), li1 and mcons over them, and the met1 strap."""
    licons = _line(bar_x0, bar_x1, LICON, LICON_SPACE, BAR_ENCLOSURE)
    centre = y + LICON / 2
    for x in licons:
        _square(cell, "licon", x, centre, LICON)
    rect(cell, "npc", Box(licons[0] - LICON / 2 - NPC_ENCLOSURE, y - NPC_ENCLOSURE,
                          licons[-1] + LICON / 2 + NPC_ENCLOSURE, y + LICON + NPC_ENCLOSURE))
    li = rect(cell, "li1", Box(licons[0] - LICON / 2 - LI_END, y, licons[-1] + LICON / 2 + LI_END, y + LICON))
    mcons = _line(li.x0, li.x1, MCON, MCON_SPACE)
    for x in mcons:
        _square(cell, "mcon", x, centre, MCON)
    return rect(cell, "met1", Box(mcons[0] - MCON / 2 - MCON_M1_END, centre - METAL_COLUMN / 2,
                                  mcons[-1] + MCON / 2 + MCON_M1_END, centre + METAL_COLUMN / 2))


@dataclass
class FingerRow:
    device: str
    w: float                     # of one finger
    l: float
    fingers: int
    diff: Box
    columns: list                # met1 over each diffusion column, left to right
    gates: list                  # poly of each finger
    straps: dict = field(default_factory=dict)   # met1 gate strap by side
    outline: Box = None          # diffusion, poly and implant

    @property
    def sources(self):
        return self.columns[0::2]

    @property
    def drains(self):
        return self.columns[1::2]

    def junctions(self):
        """ad, as, pd, ps of the whole row as Magic extracts them, sources on the even columns.

        Every column counts its full rectangle, gate edges included.
        """
        drains = len(range(1, self.fingers + 1, 2))
        sources = len(range(0, self.fingers + 1, 2))
        area = DIFF_COLUMN * self.w
        perimeter = 2 * (DIFF_COLUMN + self.w)
        return drains * area, sources * area, drains * perimeter, sources * perimeter


def finger_row(cell, device, w, l, fingers, x=0.0, y=0.0, gate="top", implant=True):
    """A row of gate fingers of one device with its lower left diffusion corner at (x, y).

    Columns alternate source and drain from the left, every column contacted up to met1.
    gate is "top", "bottom", "both" or "none": where a poly bar joins the fingers and
    carries the met1 gate strap. The caller draws the nwell and the body taps, and the
    implant too where implant is false (rows closer than the implant spacing share one).
    """
    kind = DEVICES[device]
    if l < kind["lmin"] - 1e-9 or w < WMIN - 1e-9:
        raise ValueError(f"{device} finger W={w} L={l} is below the kit's minimum")
    pitch = DIFF_COLUMN + l
    length = fingers * pitch + DIFF_COLUMN
    diff = rect(cell, "diff", Box(x, y, x + length, y + w))
    if implant:
        rect(cell, kind["implant"], diff.grown(IMPLANT_ENCLOSURE))
    if kind["vt"]:
        rect(cell, kind["vt"], diff.grown(VT_ENCLOSURE))

    columns = []
    for index in range(fingers + 1):
        left = x + index * pitch
        columns.append(contact_column(cell, Box(left, y, left + DIFF_COLUMN, y + w)))

    sides = ("top", "bottom") if gate == "both" else (() if gate == "none" else (gate,))
    poly_top = diff.y1 + (BAR_LICON + LICON + BAR_ENCLOSURE if "top" in sides else GATE_OVERHANG)
    poly_bottom = diff.y0 - (BAR_LICON + LICON + BAR_ENCLOSURE if "bottom" in sides else GATE_OVERHANG)
    gates = []
    for index in range(fingers):
        left = x + DIFF_COLUMN + index * pitch
        gates.append(rect(cell, "poly", Box(left, poly_bottom, left + l, poly_top)))

    # A bar narrower than one licon row is widened over the neighbouring columns, clear of the diffusion.
    bar_x0, bar_x1 = gates[0].x0, gates[-1].x1
    least = LICON + 2 * BAR_ENCLOSURE
    if bar_x1 - bar_x0 < least:
        middle = (bar_x0 + bar_x1) / 2
        bar_x0, bar_x1 = snap(middle - least / 2), snap(middle + least / 2)
    straps = {}
    for side in sides:
        if side == "top":
            bar = Box(bar_x0, diff.y1 + BAR_START, bar_x1, poly_top)
            licon_y = diff.y1 + BAR_LICON
        else:
            bar = Box(bar_x0, poly_bottom, bar_x1, diff.y0 - BAR_START)
            licon_y = diff.y0 - BAR_LICON - LICON
        rect(cell, "poly", bar)
        straps[side] = poly_contacts(cell, bar.x0, bar.x1, licon_y)

    outline = Box(min(diff.x0 - IMPLANT_ENCLOSURE, bar_x0), poly_bottom,
                  max(diff.x1 + IMPLANT_ENCLOSURE, bar_x1), poly_top)
    return FingerRow(device, w, l, fingers, diff, columns, gates, straps, outline)


def body_tap(cell, kind, box, top="met1"):
    """Tap diffusion over box ("n" ties an nwell, "p" the substrate), contacted up to li1 or met1."""
    rect(cell, "tap", box)
    rect(cell, "nsdm" if kind == "n" else "psdm", box.grown(IMPLANT_ENCLOSURE))
    tap_end = 0.12                                  # licon.7
    horizontal = box.width >= box.height
    xs = _line(box.x0, box.x1, LICON, LICON_SPACE, tap_end if horizontal else 0.05)
    ys = _line(box.y0, box.y1, LICON, LICON_SPACE, 0.05 if horizontal else tap_end)
    for x in xs:
        for y in ys:
            _square(cell, "licon", x, y, LICON)
    li = rect(cell, "li1", Box(xs[0] - LICON / 2 - (LI_END if horizontal else 0), ys[0] - LICON / 2 - (0 if horizontal else LI_END),
                               xs[-1] + LICON / 2 + (LI_END if horizontal else 0), ys[-1] + LICON / 2 + (0 if horizontal else LI_END)))
    if top == "li1":
        return li
    mx = _line(li.x0, li.x1, MCON, MCON_SPACE) if horizontal else [(li.x0 + li.x1) / 2]
    my = [(li.y0 + li.y1) / 2] if horizontal else _line(li.y0, li.y1, MCON, MCON_SPACE)
    for x in mx:
        for y in my:
            _square(cell, "mcon", x, y, MCON)
    return rect(cell, "met1", Box(mx[0] - MCON / 2 - (MCON_M1_END if horizontal else MCON_M1_SIDE),
                                  my[0] - MCON / 2 - (MCON_M1_SIDE if horizontal else MCON_M1_END),
                                  mx[-1] + MCON / 2 + (MCON_M1_END if horizontal else MCON_M1_SIDE),
                                  my[-1] + MCON / 2 + (MCON_M1_SIDE if horizontal else MCON_M1_END)))


def tap_ring(cell, kind, inner, width=0.4, gap=0.5, splits=()):
    """Four tap strips around inner, gap away, joined in li1 and met1 at the corners; gives the met1 sides.

    splits are the x centres of more strips across the ring, named split0, split1 and so on.
    """
    outer = inner.grown(gap + width)
    bottom = Box(outer.x0, outer.y0, outer.x1, outer.y0 + width)
    top = Box(outer.x0, outer.y1 - width, outer.x1, outer.y1)
    sides = [("bottom", bottom), ("top", top),
             ("left", Box(outer.x0, bottom.y1, outer.x0 + width, top.y0)),
             ("right", Box(outer.x1 - width, bottom.y1, outer.x1, top.y0))]
    for index, x in enumerate(splits):
        sides.append((f"split{index}", Box(snap(x - width / 2), bottom.y1, snap(x + width / 2), top.y0)))
    metal = {name: body_tap(cell, kind, box) for name, box in sides}
    for name, _ in sides[2:]:
        side = metal[name]
        li = Box(side.x0 + MCON_M1_SIDE, metal["bottom"].y0 + MCON_M1_SIDE, side.x1 - MCON_M1_SIDE,
                 metal["top"].y1 - MCON_M1_SIDE)
        rect(cell, "li1", li)
        metal[name] = rect(cell, "met1", Box(side.x0, metal["bottom"].y0, side.x1, metal["top"].y1))
    return metal


# WIRING
def via1(cell, x, y):
    """Via1 centred at (x, y); the met1 and met2 around it are the caller's."""
    return _square(cell, "via", x, y, VIA)


def via2(cell, x, y):
    return _square(cell, "via2", x, y, VIA2)


def track(cell, layer, x0, x1, y, width=TRACK):
    """Horizontal wire centred on y."""
    return rect(cell, layer, Box(snap(x0), snap(y - width / 2), snap(x1), snap(y + width / 2)))


def column(cell, layer, x, y0, y1, width):
    """Vertical wire centred on x."""
    return rect(cell, layer, Box(snap(x - width / 2), snap(y0), snap(x + width / 2), snap(y1)))


def strap(cell, columns, y, width=TRACK, reach=0.04):
    """A met2 bar at height y over met1 columns, with one via1 on each; reach extends it past the outer ones."""
    x0 = min(box.x0 for box in columns) - reach
    x1 = max(box.x1 for box in columns) + reach
    for box in columns:
        via1(cell, (box.x0 + box.x1) / 2, y)
    return track(cell, "met2", x0, x1, y, width)
