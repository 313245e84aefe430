from collections import defaultdict

from devices import (CUTS, MIM_M3_ENCLOSURE, MIM_PLATE_SPACE, ROOT, WIDE_SPACE, Box, boundary, cut_array, label,
                     mim, ptap, read_subckt, rect)

NAME = "lna_match"
NETLIST = ROOT / "circuit/lna_match.sp"
PORTS = ["rf_in", "res1", "res2", "g1", "vss_rf"]

# top plate, bottom plate of each capacitor as drawn
TERMINALS = {
    "c01": ("rf_in", "res1"),
    "cr1": ("res1", "vss_rf"),
    "c12": ("res2", "res1"),
    "cr2": ("res2", "vss_rf"),
    "c23": ("res2", "g1"),
}
ROW = ["c01", "cr1", "c12", "cr2", "c23"]

# PLACEMENT RULES
TAB_M4_START = 0.5               # res1 met4 tab beside a top plate, over the wide-metal space
TAB_WIDTH = 1.3                  # met3 beyond capm on a tab side: two via3 columns
PLATE_GAP = 1.6                  # bottom plate to bottom plate, above capm.2b
PITCH_GAP = MIM_M3_ENCLOSURE + PLATE_GAP + TAB_WIDTH   # capm to capm along the row, the same for every pair
UNIT_GAP = 1.6                   # capm to capm between units of one capacitor, on one bottom plate
BRIDGE = 1.0                     # met4 width of the links between top plates
RAIL = 2.0                       # vss_rf met3 rail under the resonators
PORT = 2.0                       # port tabs at the cell edge


def capacitors():
    """Units of each capacitor, in netlist order, checked against the drawn terminals."""
    ports, instances = read_subckt(NETLIST, NAME, PORTS)
    units = defaultdict(list)
    for instance in instances:
        if instance.model != "sky130_fd_pr__cap_mim_m3_1":
            raise ValueError(f"{instance.name}: only cap_mim_m3_1 is drawn in {NAME}")
        base = instance.name[1:].lower().split("_")[0]
        if TERMINALS.get(base) != instance.nodes:
            raise ValueError(f"{instance.name} {' '.join(instance.nodes)} is not drawn as {base} {TERMINALS.get(base)}")
        units[base].append((instance.params["w"], instance.params["l"]))
    if sorted(units) != sorted(ROW):
        raise ValueError(f"{NETLIST} has {sorted(units)}, expected {ROW}")
    return units


def res1_tab(cell, plate, side):
    """Two via3 columns in the bottom plate beside capm, under a met4 strip to the res1 links."""
    capm = plate.capm
    if side == "right":
        strip = Box(capm.x1 + TAB_M4_START, capm.y0, capm.x1 + TAB_WIDTH, capm.y1)
    else:
        strip = Box(capm.x0 - TAB_WIDTH, capm.y0, capm.x0 - TAB_M4_START, capm.y1)
    via3 = CUTS[("met3", "met4")]
    cut_array(cell, via3, strip.grown(-via3.above, -via3.below))
    return rect(cell, "met4", strip)


def draw(lib):
    units = capacitors()
    cell = lib.new_cell(NAME)
    edge = MIM_M3_ENCLOSURE

    # CAPACITOR ROW, CENTRED ON Y = 0
    # Bottom plates reach further on the sides that hold a res1 tab.
    tab_side = {"c01": "right", "c12": "left"}
    plates = {}
    x = 0.0
    for name in ROW:
        plates[name] = []
        count = len(units[name])
        for number, (w, l) in enumerate(units[name]):
            left = TAB_WIDTH if tab_side.get(name) == "left" and number == 0 else edge
            right = TAB_WIDTH if tab_side.get(name) == "right" and number == count - 1 else edge
            plates[name].append(mim(cell, x, -l / 2, w, l, (left, edge, right, edge)))
            x += w + UNIT_GAP
        x += PITCH_GAP - UNIT_GAP

        # Units of one capacitor share one met3 plate and one met4 sheet.
        group = plates[name]
        for before, after in zip(group, group[1:]):
            rect(cell, "met3", Box(before.bottom.x0, min(before.bottom.y0, after.bottom.y0), after.bottom.x1,
                                   max(before.bottom.y1, after.bottom.y1)))
            rect(cell, "met4", Box(before.top.x1 - BRIDGE, before.top.y0, after.top.x0 + BRIDGE, before.top.y1))

    def first(name):
        return plates[name][0]

    def last(name):
        return plates[name][-1]

    # RES1: C01 BOTTOM, CR1 TOP, C12 BOTTOM
    left_tab = res1_tab(cell, last("c01"), "right")
    right_tab = res1_tab(cell, first("c12"), "left")
    rect(cell, "met4", Box(left_tab.x0, -BRIDGE / 2, first("cr1").top.x0 + BRIDGE, BRIDGE / 2))
    rect(cell, "met4", Box(last("cr1").top.x1 - BRIDGE, -BRIDGE / 2, right_tab.x1, BRIDGE / 2))
    label(cell, "met4", "res1", Box(left_tab.x1 + 0.1, -BRIDGE / 2 + 0.1, first("cr1").top.x0 - 0.1, BRIDGE / 2 - 0.1))

    # RES2: C12, CR2 AND C23 TOPS
    rect(cell, "met4", Box(last("c12").top.x1 - BRIDGE, -BRIDGE / 2, first("cr2").top.x0 + BRIDGE, BRIDGE / 2))
    rect(cell, "met4", Box(last("cr2").top.x1 - BRIDGE, -BRIDGE / 2, first("c23").top.x0 + BRIDGE, BRIDGE / 2))
    label(cell, "met4", "res2", Box(last("c12").top.x1 + 0.1, -BRIDGE / 2 + 0.1, first("cr2").top.x0 - 0.1,
                                    BRIDGE / 2 - 0.1))

    # VSS_RF: RAIL UNDER C12 JOINING THE RESONATOR BOTTOM PLATES
    lowest = min(plate.bottom.y0 for name in ("cr1", "c12", "cr2") for plate in plates[name])
    rail_top = lowest - PLATE_GAP
    rail = Box(first("cr1").bottom.x0, rail_top - RAIL, last("cr2").bottom.x1, rail_top)
    rect(cell, "met3", rail)
    for name in ("cr1", "cr2"):
        rect(cell, "met3", Box(first(name).bottom.x0, rail.y0, last(name).bottom.x1, first(name).bottom.y0))
    label(cell, "met3", "vss_rf", Box(rail.x0 + 0.2, rail.y0 + 0.2, rail.x0 + 1.8, rail.y1 - 0.2))

    # The substrate under the match is tied to vss_rf here, so that the plates' substrate
    # capacitance returns through vss_rf as it will in the macro.
    ptap(cell, Box(rail.x0 + 2.5, rail.y0 + 0.6, rail.x1 - 0.5, rail.y1 - 0.6), "met3")

    # PORT TABS AT THE CELL EDGES
    source = first("c01")
    rf_in = rect(cell, "met4", Box(source.bottom.x0 - PORT, -PORT / 2, source.top.x0 + BRIDGE, PORT / 2))
    label(cell, "met4", "rf_in", Box(rf_in.x0 + 0.2, rf_in.y0 + 0.2, rf_in.x0 + 1.2, rf_in.y1 - 0.2))
    gate = last("c23").bottom
    g1 = rect(cell, "met3", Box(gate.x1 - BRIDGE, -PORT / 2, gate.x1 + PORT, PORT / 2))
    label(cell, "met3", "g1", Box(g1.x1 - 1.2, g1.y0 + 0.2, g1.x1 - 0.2, g1.y1 - 0.2))

    if TAB_M4_START < WIDE_SPACE or PLATE_GAP < MIM_PLATE_SPACE:
        raise ValueError("lna_match spacing below the kit's rules")
    boundary(cell)
    return cell
