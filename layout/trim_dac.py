from collections import Counter

from devices import ROOT, Box, boundary, label, read_subckt, rect, snap
from mos import (BAR_LICON, DIFF_COLUMN, LICON, TRACK, VIA2, body_tap, column, finger_row, strap, tap_ring,
                 track, via1, via2)

NAME = "trim_dac"
NETLIST = ROOT / "circuit/trim_dac.sp"
UNIT = "pfet_01v8"
UNIT_W = 8.0
UNIT_L = 2.0
UNIT_LENGTH = 2 * DIFF_COLUMN + UNIT_L

# UNIT ARRAY
COLUMN_PITCH = 3.0
# Two tap columns split the array in three, so that every unit lies within 15 um of an
# ntap (LU.3); they sit symmetrically, so every leg keeps its centroid.
TAP_SPLITS = (5, 10)             # a tap column before these columns of the drawn grid
SPLIT_SPACE = 1.4                # diffusion to diffusion across a tap column
ROW_PITCH = 9.2
TRACK_PITCH = 0.42
TRACK_START = 0.64               # first track centre above a unit's diffusion
# One met2 track for each net in every row, so every unit is wired alike whatever its leg.
TRACK_NETS = ["sa_4", "sa_3", "sa_2", "sa_1", "sa_0", "sa_base", "ia", "vdd", "vp",
              "sr", "ib", "sb_base", "sb_0", "sb_1", "sb_2", "sb_3", "sb_4"]
BUS_PITCH = 0.7
BUS_WIDTH = 0.4
STUB = 0.34                      # met3 from a device strap to the channel
STUB_PITCH = 0.7

# PERIPHERY
SWITCH_ORDER = ["XSA4", "XSA3", "XSA2", "XSA1", "XSA0", "XSABASE", "XSR",
                "XSBBASE", "XSB0", "XSB1", "XSB2", "XSB3", "XSB4"]
INVERTERS = [f"XI{bit}" for bit in range(5)]
SWITCH_W = 2.0                   # one finger a unit, as the generator sizes them
STRAP_TOP = BAR_LICON + LICON + 0.045   # diffusion edge to the top of a met1 gate strap
STUB_OFFSET = 0.5                # diffusion edge to the gate and drain stubs beside it
SINK_ROWS = 3
TAP_GAP = 0.5
TAP_WIDTH = 0.4


def netlist():
    """Ports and instances of the generated netlist."""
    return read_subckt(NETLIST, NAME)


def unit_map():
    """The leg of every unit as placed, rows from the top, read from the netlist's map comment."""
    lines = NETLIST.read_text().splitlines()
    start = lines.index("* map:") + 1
    grid = []
    for line in lines[start:]:
        words = line[1:].split()
        if not line.startswith("*   ") or not words:
            break
        grid.append(words)
    if len({len(row) for row in grid}) != 1:
        raise ValueError("ragged unit map")
    return grid


def unit_nets(leg):
    """Source, drain and gate of a unit of one leg."""
    if leg == "D":
        return "vdd", "vdd", "vdd"
    if leg == "R":
        return "sr", "vp", "vp"
    side = leg[0].lower()
    bit = "base" if leg[1] == "b" else leg[1]
    return f"s{side}_{bit}", f"i{side}", "vp"


def check_netlist(grid, instances):
    """The map and the ring hold exactly the netlist's unit instances."""
    drawn = Counter(unit_nets(leg) for row in grid for leg in row)
    listed = Counter()
    for instance in instances:
        if instance.name.upper().startswith("XU"):
            size = (instance.params["w"], instance.params["l"], instance.params["nf"])
            if instance.model != f"sky130_fd_pr__{UNIT}" or size != (UNIT_W, UNIT_L, 1):
                raise ValueError(f"{instance.name} is not a {UNIT} W={UNIT_W} L={UNIT_L}")
            drain, gate, source, _ = instance.nodes
            listed[(source, drain, gate)] += 1
    if drawn != listed:
        raise ValueError(f"drawn units {dict(drawn)} differ from the netlist's {dict(listed)}")


class Stubs:
    """Met3 columns that rise into the channel, kept a pitch apart."""

    def __init__(self):
        self.taken = []

    def free(self, x):
        return all(abs(x - other) >= STUB_PITCH - 1e-9 for other in self.taken)

    def take(self, x):
        if not self.free(x):
            raise ValueError(f"met3 stub at {x:.2f} collides")
        self.taken.append(x)
        return x

    def near(self, x, low, high):
        """A free place as close to x as possible inside low..high."""
        for step in range(2000):
            for candidate in (x + step * 0.05, x - step * 0.05):
                if low <= candidate <= high and self.free(candidate):
                    return self.take(snap(candidate))
        raise ValueError(f"no free stub place near {x:.2f}")


def column_x(index):
    gaps = sum(1 for split in TAP_SPLITS if index >= split)
    return snap(index * COLUMN_PITCH + gaps * (SPLIT_SPACE - (COLUMN_PITCH - UNIT_LENGTH)))


def stack12(cell, x, y):
    """Via1 and via2 on one spot, with the met2 pad between them."""
    via1(cell, x, y)
    via2(cell, x, y)
    rect(cell, "met2", Box(x - 0.2, y - TRACK / 2, x + 0.2, y + TRACK / 2))


def stub(cell, x, y0, y1):
    low, high = sorted((y0, y1))
    return column(cell, "met3", x, low - VIA2 / 2 - 0.07, high + VIA2 / 2 + 0.07, STUB)


def draw_unit(cell, x, y, nets, tracks, gate_line):
    source, drain, gate = nets
    row = finger_row(cell, UNIT, UNIT_W, UNIT_L, 1, x, y, gate="top", implant=False)
    left, right = row.columns
    via1(cell, (left.x0 + left.x1) / 2, tracks[source])
    via1(cell, (right.x0 + right.x1) / 2, tracks[drain])
    gate_strap = row.straps["top"]
    if gate == "vdd":
        # Dummies tie their gate to the source column in met1.
        rect(cell, "met1", Box(left.x0, left.y1 - 0.1, left.x1 + 0.3, gate_strap.y1))
    else:
        via1(cell, (gate_strap.x0 + gate_strap.x1) / 2, gate_line)
    return row


def draw(lib):
    _, instances = netlist()
    devices = {instance.name.upper(): instance for instance in instances}
    cell = lib.new_cell(NAME)

    # UNIT ARRAY WITH ITS DUMMY RING
    mapped = unit_map()
    columns = len(mapped[0]) + 2
    grid = [["D"] * columns] + [["D"] + row + ["D"] for row in mapped] + [["D"] * columns]
    check_netlist(grid, instances)
    rows = len(grid)
    diffs = []
    row_tracks = []
    gate_lines = []
    for number, legs in enumerate(grid):
        y = (rows - 1 - number) * ROW_PITCH
        tracks = {net: snap(y + TRACK_START + index * TRACK_PITCH) for index, net in enumerate(TRACK_NETS)}
        gate_line = snap(y + UNIT_W + BAR_LICON + LICON / 2)
        active = any(leg != "D" for leg in legs)
        for index, leg in enumerate(legs):
            unit = draw_unit(cell, column_x(index), y, unit_nets(leg), tracks, gate_line)
            diffs.append(unit.diff)
        row_tracks.append(tracks)
        if active:
            gate_lines.append(gate_line)
    array = Box(min(b.x0 for b in diffs), min(b.y0 for b in diffs), max(b.x1 for b in diffs), max(b.y1 for b in diffs))
    edges = [0] + list(TAP_SPLITS) + [columns]
    for first, last in zip(edges, edges[1:]):
        section = Box(column_x(first), array.y0, column_x(last - 1) + UNIT_LENGTH, array.y1)
        rect(cell, "psdm", section.grown(0.125))
    splits = [column_x(index) - SPLIT_SPACE / 2 for index in TAP_SPLITS]
    ring = tap_ring(cell, "n", array.grown(0, 0.13, 0, 0.55), TAP_WIDTH, TAP_GAP, splits)
    tap_columns = [ring[name] for name in ring if name in ("left", "right") or name.startswith("split")]

    # PFET ROW: LEG SWITCHES, REFERENCE SWITCH AND INVERTER PFETS
    stubs = Stubs()
    channel_pins = {}            # net -> x of everything that meets its channel track

    def pin(net, x):
        channel_pins.setdefault(net, []).append(x)

    pfet_order = SWITCH_ORDER + [name + "P" for name in INVERTERS]
    lengths = []
    for name in pfet_order:
        device = devices[name]
        nf = int(device.params["nf"])
        lengths.append(nf * (0.29 + device.params["l"]) + 0.29)
    slot = 2 * STUB_OFFSET + STUB_PITCH
    width = sum(lengths) + slot * len(pfet_order)
    channel_top = ring["bottom"].y0 - 1.0
    channel_nets = [net for net in TRACK_NETS if net not in ("ia", "ib")] + [f"code{bit}_n" for bit in range(5)] + ["vss"]
    channel = {net: snap(channel_top - index * TRACK_PITCH) for index, net in enumerate(channel_nets)}
    channel_bottom = min(channel.values()) - TRACK / 2
    pfet_strap_top = channel_bottom - 1.0
    pfet_y = snap(pfet_strap_top - STRAP_TOP - SWITCH_W)
    cursor = snap((array.x0 + array.x1) / 2 - width / 2)
    pfets = {}
    for name, length in zip(pfet_order, lengths):
        device = devices[name]
        nf = int(device.params["nf"])
        if abs(device.params["w"] / nf - SWITCH_W) > 1e-9:
            raise ValueError(f"{name}: the switch row holds {SWITCH_W} um fingers only")
        gate_x = stubs.take(snap(cursor + STUB_PITCH / 2))
        x0 = snap(gate_x + STUB_OFFSET)
        row = finger_row(cell, "pfet_01v8", device.params["w"] / nf, device.params["l"], nf, x0, pfet_y)
        drain_x = stubs.take(snap(row.diff.x1 + STUB_OFFSET))
        cursor = snap(drain_x + STUB_PITCH / 2)
        drain, gate, source, _ = device.nodes
        if source != "vdd":
            raise ValueError(f"{name}: pfets of the switch row have their source on vdd")

        # drain strap and its stub
        drain_y = pfet_y + 0.75 * SWITCH_W
        strap(cell, row.drains, drain_y)
        rect(cell, "met2", Box(row.drains[0].x0, drain_y - TRACK / 2, drain_x + 0.2, drain_y + TRACK / 2))
        via2(cell, drain_x, drain_y)
        pfets[name] = (row, gate_x, drain_x, drain_y)
        if not name.startswith("XI"):
            stub(cell, drain_x, drain_y, channel[drain])
            pin(drain, drain_x)

        # gate strap out to its stub
        gate_strap = row.straps["top"]
        gate_y = (gate_strap.y0 + gate_strap.y1) / 2
        rect(cell, "met1", Box(gate_x - 0.2, gate_strap.y0, gate_strap.x1, gate_strap.y1))
        stack12(cell, gate_x, gate_y)
        if not name.startswith("XI"):
            stub(cell, gate_x, gate_y, channel[gate])
            pin(gate, gate_x)
    pfet_span = Box(min(r.outline.x0 for r, *_ in pfets.values()), pfet_y,
                    max(r.outline.x1 for r, *_ in pfets.values()), pfet_y + SWITCH_W)

    # ntap under the pfet row, sources tied to it in met1
    ntap_box = Box(pfet_span.x0 - 1.0, pfet_y - TAP_GAP - TAP_WIDTH, pfet_span.x1 + 1.0, pfet_y - TAP_GAP)
    ntap = body_tap(cell, "n", ntap_box)
    for row, *_ in pfets.values():
        for source in row.sources:
            rect(cell, "met1", Box(source.x0, ntap.y0, source.x1, source.y0 + 0.1))

    # NWELL OVER THE ARRAY AND THE PFET ROW
    well_top = ring["top"].y1 + 0.3
    well_bottom = ntap_box.y0 - 0.3
    well = rect(cell, "nwell", Box(min(ring["left"].x0, ntap_box.x0) - 0.3, well_bottom,
                                   max(ring["right"].x1, ntap_box.x1) + 0.3, well_top))

    # NFET ROWS: REFERENCE SINKS AND INVERTER NFETS
    sinks = [devices[f"XN{index}"] for index in range(1, 22)]
    per_row = len(sinks) // SINK_ROWS
    if per_row * SINK_ROWS != len(sinks):
        raise ValueError("sinks do not fill the rows evenly")
    sink_w = sinks[0].params["w"] / sinks[0].params["nf"]
    sink_l = sinks[0].params["l"]
    sink_fingers = per_row * int(sinks[0].params["nf"])
    sink_length = sink_fingers * (0.29 + sink_l) + 0.29
    sink_x = snap(pfet_span.x0 + 1.5)
    top_strap = well.y0 - 0.4
    nfet_rows = []
    for number in range(SINK_ROWS):
        diff_top = snap(top_strap - STRAP_TOP)
        y = snap(diff_top - sink_w)
        row = finger_row(cell, "nfet_01v8", sink_w, sink_l, sink_fingers, sink_x, y)
        ptap_box = Box(sink_x - 3.0, y - TAP_GAP - TAP_WIDTH, sink_x + sink_length + 1.0, y - TAP_GAP)
        nfet_rows.append((row, ptap_box))
        top_strap = ptap_box.y0 - 0.5

    # inverter nfets share the first sink row's diffusion baseline and ptap
    first_row, first_tap = nfet_rows[0]
    inverter_rows = {}
    for name in INVERTERS:
        device = devices[name + "N"]
        pfet, gate_x, drain_x, pfet_drain_y = pfets[name + "P"]
        row = finger_row(cell, "nfet_01v8", device.params["w"], device.params["l"], 1, pfet.diff.x0,
                         first_row.diff.y0)
        inverter_rows[name] = row
        drain_y = row.diff.y0 + device.params["w"] / 2
        strap(cell, row.drains, drain_y)
        rect(cell, "met2", Box(row.drains[0].x0, drain_y - TRACK / 2, drain_x + 0.2, drain_y + TRACK / 2))
        via2(cell, drain_x, drain_y)
        net = device.nodes[0]
        stub(cell, drain_x, drain_y, channel[net])
        pin(net, drain_x)

        gate_strap = row.straps["top"]
        gate_y = (gate_strap.y0 + gate_strap.y1) / 2
        rect(cell, "met1", Box(gate_x - 0.2, gate_strap.y0, gate_strap.x1, gate_strap.y1))
        stack12(cell, gate_x, gate_y)
        pfet_gate = pfet.straps["top"]
        code = stub(cell, gate_x, gate_y, (pfet_gate.y0 + pfet_gate.y1) / 2)
        label(cell, "met3", device.nodes[1], Box(code.x0, code.y0 + 0.2, code.x1, code.y0 + 0.8))
    tap_right = max(row.outline.x1 for row in inverter_rows.values()) + 1.0
    nfet_rows[0] = (first_row, Box(first_tap.x0, first_tap.y0, tap_right, first_tap.y1))

    vss_x = sink_x - 2.4
    vbn_x = sink_x - 1.2
    vbn_points = []
    ptaps = []
    for number, (row, ptap_box) in enumerate(nfet_rows):
        ptap = body_tap(cell, "p", ptap_box)
        ptaps.append(ptap)
        rows_here = [row] + (list(inverter_rows.values()) if number == 0 else [])
        for member in rows_here:
            for source in member.sources:
                rect(cell, "met1", Box(source.x0, ptap.y0, source.x1, source.y0 + 0.1))
        via1(cell, vss_x, (ptap.y0 + ptap.y1) / 2)

        drain_y = row.diff.y0 + 0.75 * sink_w
        strap(cell, row.drains, drain_y)
        vp_x = stubs.near((row.diff.x0 + row.diff.x1) / 2 + (number - 1) * 6.0, row.drains[0].x1, row.drains[-1].x0)
        via2(cell, vp_x, drain_y)
        stub(cell, vp_x, drain_y, channel["vp"])
        pin("vp", vp_x)

        gate_strap = row.straps["top"]
        gate_y = (gate_strap.y0 + gate_strap.y1) / 2
        rect(cell, "met1", Box(vbn_x - 0.2, gate_strap.y0, gate_strap.x0 + 0.3, gate_strap.y1))
        stack12(cell, vbn_x, gate_y)
        vbn_points.append(gate_y)
    rect(cell, "met2", Box(vss_x - 0.2, min(p.y0 for p in ptaps), vss_x + 0.2, max(p.y1 for p in ptaps)))
    for ptap in ptaps:
        rect(cell, "met1", Box(vss_x - 0.2, ptap.y0, ptap.x0 + 0.3, ptap.y1))
    vbn = stub(cell, vbn_x, min(vbn_points), max(vbn_points))
    label(cell, "met3", "vbn", Box(vbn.x0, vbn.y0 + 0.2, vbn.x1, vbn.y0 + 1.0))
    top_ptap = ptaps[0]
    label(cell, "met1", "vss", Box(top_ptap.x0 + 0.1, top_ptap.y0, top_ptap.x0 + 0.9, top_ptap.y1))

    # vss up to the base switches' gates, vdd from the pfet ntap up to the channel
    vss_stub = stubs.near(first_row.diff.x0 + 0.5, first_row.diff.x0, first_row.diff.x1)
    stack12(cell, vss_stub, (top_ptap.y0 + top_ptap.y1) / 2)
    stub(cell, vss_stub, (top_ptap.y0 + top_ptap.y1) / 2, channel["vss"])
    pin("vss", vss_stub)
    for name in ("XSA4", "XSB4"):
        row = pfets[name][0]
        x = stubs.near((row.diff.x0 + row.diff.x1) / 2, row.diff.x0, row.diff.x1)
        y = (ntap.y0 + ntap.y1) / 2
        stack12(cell, x, y)
        stub(cell, x, y, channel["vdd"])
        pin("vdd", x)

    # SIDE BUSES: EVERY ROW TRACK TO ITS NET'S MET3 BUS ON BOTH SIDES
    inner_left = min(ring["left"].x0, ntap_box.x0) - 1.0
    inner_right = max(ring["right"].x1, ntap_box.x1) + 1.0
    centre = (array.x0 + array.x1) / 2
    reach = max(centre - inner_left, inner_right - centre)
    bus_x = {}
    for index, net in enumerate(TRACK_NETS):
        offset = reach + index * BUS_PITCH
        bus_x[net] = (snap(centre - offset), snap(centre + offset))
    top = max(max(t.values()) for t in row_tracks + [{"": g} for g in gate_lines]) + 0.3
    for net, (left, right) in bus_x.items():
        for tracks in row_tracks:
            track(cell, "met2", left - 0.2, right + 0.2, tracks[net])
            via2(cell, left, tracks[net])
            via2(cell, right, tracks[net])
        if net == "vp":
            for line in gate_lines:
                track(cell, "met2", left - 0.2, right + 0.2, line)
                via2(cell, left, line)
                via2(cell, right, line)
        if net == "vdd":
            for tracks in row_tracks:
                for side in tap_columns:
                    via1(cell, (side.x0 + side.x1) / 2, tracks[net])
        bottom = channel[net] - 0.3 if net in channel else min(t[net] for t in row_tracks) - 0.3
        for x in (left, right):
            column(cell, "met3", x, bottom, top, BUS_WIDTH)
            if net in channel:
                via2(cell, x, channel[net])
                pin(net, x)
    for net in ("ia", "ib", "vdd"):
        x = bus_x[net][0]
        label(cell, "met3", net, Box(x - BUS_WIDTH / 2, top - 1.0, x + BUS_WIDTH / 2, top - 0.2))

    # CHANNEL TRACKS
    for net, xs in channel_pins.items():
        track(cell, "met2", min(xs) - 0.2, max(xs) + 0.2, channel[net])
        for x in xs:
            if not any(abs(x - bus) < 1e-6 for bus in bus_x.get(net, ())):
                via2(cell, x, channel[net])

    boundary(cell)
    return cell
