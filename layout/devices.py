import math
import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# SKY130A GDS LAYERS (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "poly_res": (66, 13),        # poly resistor id (res_generic_po)
    "rpm": (86, 20),             # p+ poly implant of res_high_po
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "subiso": (81, 53),          # substrate isolation marker
    "boundary": (235, 4),
}
LABEL_DATATYPE = 5
PIN_DATATYPE = 16
METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]

GRID = 0.005


@dataclass(frozen=True)
class Cut:
    layer: str
    size: float
    space: float
    below: float                 # enclosure by the metal below, on every side
    above: float                 # enclosure by the metal above, on every side


# The enclosures are the larger of each rule pair (both sides, or two adjacent sides),
# so that an array is legal whichever way it is entered.
CUTS = {
    ("li1", "met1"): Cut("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): Cut("via", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): Cut("via2", 0.20, 0.20, 0.085, 0.065),
    ("met3", "met4"): Cut("via3", 0.20, 0.20, 0.09, 0.065),
    ("met4", "met5"): Cut("via4", 0.80, 0.80, 0.19, 0.31),
}

# METAL RULES (width, space, wide space above 3 um)
METAL_WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}
METAL_SPACE = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}
WIDE_SPACE = 0.4

# MIM CAPACITOR cap_mim_m3_1
MIM_MIN_UM = 2.0                 # wmin and lmin of the kit's device generator
MIM_MAX_UM = 30.0                # wmax and lmax of the same
MIM_SPACE = 0.84                 # capm.2a
MIM_PLATE_SPACE = 1.2            # capm.2b, between bottom plates of different capacitors
MIM_M3_ENCLOSURE = 0.14          # capm.3
MIM_M3_SPACE = 1.34              # Magic's capm.11, unrelated met3 to capm
MIM_VIA_INSET = 0.2              # capm.4 and capm.5 ask 0.14 from capm, inside and outside


def snap(value):
    return round(round(value / GRID) * GRID, 6)


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grown(self, left, bottom=None, right=None, top=None):
        bottom = left if bottom is None else bottom
        right = left if right is None else right
        top = bottom if top is None else top
        return Box(self.x0 - left, self.y0 - bottom, self.x1 + right, self.y1 + top)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def rect(cell, layer, box, datatype=None):
    number, drawing = LAYERS[layer]
    shape = gdstk.rectangle((snap(box.x0), snap(box.y0)), (snap(box.x1), snap(box.y1)),
                            layer=number, datatype=drawing if datatype is None else datatype)
    cell.add(shape)
    return box


def cut_array(cell, cut, box):
    """Cuts of one via level centred in box; box is the area the cuts may occupy."""
    pitch = cut.size + cut.space
    columns = max(1, math.floor((box.width - cut.size) / pitch + 1e-9) + 1)
    rows = max(1, math.floor((box.height - cut.size) / pitch + 1e-9) + 1)
    if box.width < cut.size - 1e-9 or box.height < cut.size - 1e-9:
        raise ValueError(f"{cut.layer} does not fit in {box}")
    x = snap(box.x0 + (box.width - (columns - 1) * pitch - cut.size) / 2)
    y = snap(box.y0 + (box.height - (rows - 1) * pitch - cut.size) / 2)
    for column in range(columns):
        for row in range(rows):
            left = x + column * pitch
            bottom = y + row * pitch
            rect(cell, cut.layer, Box(left, bottom, left + cut.size, bottom + cut.size))
    return columns * rows


def via_stack(cell, box, bottom, top):
    """Metal on every level from bottom to top over box, joined by cut arrays inset by the enclosures."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(cell, metal, box)
    for lower, upper in zip(levels, levels[1:]):
        cut = CUTS[(lower, upper)]
        cut_array(cell, cut, box.grown(-max(cut.below, cut.above)))
    return box


# SUBSTRATE TAP
TAP_LICON = Cut("licon", 0.17, 0.17, 0.12, 0.08)    # tap and li1 enclosures
PSDM_ENCLOSURE = 0.125


def ptap(cell, box, top="met1"):
    """Substrate tap under box, with li1 and a via stack up to top."""
    rect(cell, "tap", box)
    rect(cell, "psdm", box.grown(PSDM_ENCLOSURE))
    cut_array(cell, TAP_LICON, box.grown(-TAP_LICON.below))
    return via_stack(cell, box, "li1", top)


# POLY RESISTORS
# Both follow the kit's own layouts of the device: res_generic_po has a 2.15 um head with one
# licon row at its end, res_high_po a 2.08 um head holding one 0.19 x 2.0 um licon slot.
POLY_HEAD = {"res_generic_po": 2.15, "res_high_po": 2.08}


@dataclass(frozen=True)
class Resistor:
    poly: Box
    ends: tuple                  # met1 over the head at the low end, then at the high end


def poly_resistor(cell, model, x, y, w, l, horizontal=False):
    """A straight poly resistor of body w by l, its lower left poly corner at (x, y).

    The body runs along y, or along x when horizontal; the model is res_generic_po or res_high_po.
    """
    head = POLY_HEAD[model]
    length = l + 2 * head

    def place(layer, u0, v0, u1, v1):
        if horizontal:
            box = Box(x + v0, y + u0 + w / 2, x + v1, y + u1 + w / 2)
        else:
            box = Box(x + u0 + w / 2, y + v0, x + u1 + w / 2, y + v1)
        return rect(cell, layer, box) if layer else box

    half = w / 2
    poly = place("poly", -half, 0, half, length)
    place("poly_res", -half, head, half, head + l)
    ends = []
    if model == "res_generic_po":
        for low, high, row in ((0, head, (0.08, 0.25)), (head + l, length, (length - 0.25, length - 0.08))):
            licons = place(None, -half + 0.1, row[0], half - 0.1, row[1])
            cut_array(cell, TAP_LICON, licons)
            rect(cell, "npc", licons.grown(0.1))
            inner = (low + 0.08, high - 0.4) if low == 0 else (low + 0.4, high - 0.08)
            li = place("li1", -half, inner[0], half, inner[1])
            cut_array(cell, CUTS[("li1", "met1")], li.grown(-0.06))
            ends.append(rect(cell, "met1", li))
    elif model == "res_high_po":
        if abs(w - 0.35) > 1e-6:
            raise ValueError("res_high_po is drawn at w = 0.35 only")
        place("npc", -0.27, -0.095, 0.27, length + 0.095)
        place("psdm", -0.285, -0.11, 0.285, length + 0.11)
        place("rpm", -0.635, -0.2, 0.635, length + 0.2)
        for low, high in ((0, head), (head + l, length)):
            place("licon", -0.095, low + 0.08 if low == 0 else low, 0.095, high if low == 0 else high - 0.08)
            li = place("li1", -0.175, low if low == 0 else low - 0.08, 0.175, high + 0.08 if low == 0 else high)
            cut_array(cell, CUTS[("li1", "met1")], place(None, -0.085, low + 0.1, 0.085, high - 0.01) if low == 0
                      else place(None, -0.085, low + 0.01, 0.085, high - 0.1))
            ends.append(place("met1", -0.125, low + 0.03 if low == 0 else low - 0.055, 0.125,
                              high + 0.055 if low == 0 else high - 0.03))
    else:
        raise ValueError(f"no drawing for {model}")
    return Resistor(poly, tuple(ends))


def label(cell, metal, text, box):
    """Port label with its pin shape on a metal, in the cell it is drawn in."""
    number, _ = LAYERS[metal]
    rect(cell, metal, box, PIN_DATATYPE)
    x, y = box.centre
    for datatype in (LABEL_DATATYPE, PIN_DATATYPE):
        cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def boundary(cell, margin=0.0):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return rect(cell, "boundary", Box(x0, y0, x1, y1).grown(margin))


@dataclass(frozen=True)
class Mim:
    capm: Box                    # the plate as LVS reads it: w by l
    bottom: Box                  # met3 plate
    top: Box                     # met4 over the via3 array


def mim(cell, x, y, w, l, margin=MIM_M3_ENCLOSURE):
    """cap_mim_m3_1 with its lower left at (x, y): met3 bottom plate, capm, via3 array and met4 top plate.

    margin is the met3 beyond capm on each side, a number or (left, bottom, right, top).
    """
    if not (MIM_MIN_UM <= w <= MIM_MAX_UM and MIM_MIN_UM <= l <= MIM_MAX_UM):
        raise ValueError(f"MIM plate {w} x {l} um is outside the kit's {MIM_MIN_UM} to {MIM_MAX_UM} um")
    margins = (margin,) * 4 if isinstance(margin, (int, float)) else tuple(margin)
    if min(margins) < MIM_M3_ENCLOSURE:
        raise ValueError("met3 must enclose capm by 0.14 um")
    capm = Box(snap(x), snap(y), snap(x + w), snap(y + l))
    bottom = capm.grown(*margins)
    rect(cell, "met3", bottom)
    rect(cell, "capm", capm)
    cut_array(cell, CUTS[("met3", "met4")], capm.grown(-MIM_VIA_INSET))
    rect(cell, "met4", capm)
    return Mim(capm, bottom, capm)


# NETLIST
@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict


def read_subckt(path, name, ports=None):
    """Instances of one subcircuit of a hand-written or generated netlist, with numeric parameters.

    Inline comments after '$' or ';' are dropped. With ports given, the subcircuit's ports must be
    exactly those, in that order, as the layout draws them.
    """
    text = Path(path).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise ValueError(f"no subcircuit {name} in {path}")
    if ports is not None and found.group(1).split() != list(ports):
        raise ValueError(f"{name} ports are {found.group(1).split()}, drawn as {list(ports)}")
    body = re.sub(r"\n\+", " ", found.group(2))
    instances = []
    for line in body.splitlines():
        line = re.split(r"[$;]", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        params = {}
        for key, value in (word.split("=", 1) for word in words if "=" in word):
            params[key.lower()] = float(value)
        fields = [word for word in words[1:] if "=" not in word]
        instances.append(Instance(words[0], tuple(fields[:-1]), fields[-1], params))
    return found.group(1).split(), instances
