"""Layout of hyst, lin and summer"""
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from design.size import all_devices  # noqa: E402
from design.sizing.devices import Mos  # noqa: E402

# Placement groups, top row first: devices of a MOS group are interleaved about one centroid
# and may be spread over several rows, groups in a tuple share a row, and resistors and
# capacitors are placed in the order given. A differential pair in a row of its own is split
# into halves, the first device on the left and its mirror image on the right, so every net of
# the left half is the mirror of its partner on the right.
LATCH_STAGE = [
    (["R6", "R2", "R1", "R5"], 1),
    (["R4", "R3"], 1),
    (["M6", "M5"], 1),
    (["M1", "M2"], 1),
    (["M3", "M4"], 1),
    (["M8"], 1),
    (["M7"], 3),
    (["M9"], 5),
]

# hyst and lin are one topology with their own sizes, so they share one floor plan
PLACEMENT = {
    "hyst": LATCH_STAGE,
    "lin": LATCH_STAGE,
    "summer": [
        (["R2", "R1"], 1),
        (["M1", "M2"], 1),
        (["M3", "M4"], 1),
        (["M6"], 4),
        (["M5"], 6),
    ],
}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
PORT_TEXT = (30, 25)
LOCAL_TEXT = (10, 25)
MODELS = ("sg13_lv_nmos", "rppd", "cap_cmim")
SUPPLIES = ("vdda", "vss")

# Device rules, in um
GRID = 0.005
CONT = 0.16
CONT_PITCH = 0.34
CONT_IN_ACTIV = 0.07
CONT_TO_GATE = 0.11
END_DIFFUSION = 0.34
SHARED_DIFFUSION = 0.38
POLY_EXTENSION = 0.18
ISLAND_GAP = 0.3
STRAP_GAP = 0.25
STRAP_HEIGHT = 0.34
POLY_AROUND_CONT = 0.07
METAL1_STRIP = 0.16
METAL1_END = 0.05
VIA = 0.19
VIA_PAD = 0.21
STACK_PAD = 0.4
TOP_VIA = 0.42
TOP_VIA_PAD = 0.62
TOP_VIA_IN_TOP_METAL = 0.42
CAP_MARGIN = 1.0
SOURCE_LENGTH = 0.5
SOURCE_CONTACTS = 2
PAIR_TAIL_CONTACTS = 2

# Wiring pitches, in um
TRACK = 0.24
SUPPLY_TRACK = 0.6
TRACK_SPACE = 0.4
TRACK_MARGIN = 0.35
TRACK_END = 0.15
TRACK_MIN = 0.8
TRUNK = 0.3
SUPPLY_TRUNK = 1.0
TRUNK_SPACE = 0.6
WIDE_TRUNK_SPACE = 1.5
TRUNK_STEP = 0.15
TRUNK_END = 0.5
ROW_GAP = 1.0
PASSIVE_GAP = 1.2
TERMINAL_STRIP = 0.5
TAP_HEIGHT = 0.6
PSD_AROUND_TAP = 0.1
TAP_SPAN = 15.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def read_netlist(cell):
    """Ports and device terminals of one subcircuit."""
    lines = []
    for raw in (ROOT / "design" / f"{cell}.spice").read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)

    ports, terminals, inside = None, {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            model = next((word for word in words[1:] if word in MODELS), None)
            if model is None:
                raise SystemExit(f"layout: {cell}/{words[0]} uses a model this script does not draw")
            terminals[words[0][1:]] = (model, words[1:words.index(model)])
    if ports is None:
        raise SystemExit(f"layout: design/{cell}.spice has no subcircuit {cell}")
    return ports, terminals


class Row:
    """One row of devices in its own coordinates, with the M2 tracks it needs."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []
        self.reach = {}
        self.first = {}
        self.obstacles = []
        self.mos = False

    def add_tracks(self, nets, first_y, direction, nearest=()):
        # Put the shared diffusion nearest, so its many strips stay short. Both halves of a
        # differential net share one track height, each over its own half of the cell.
        first = [net for net in nets if net in nearest]
        halves = [net for net in nets if partner(net) != net and partner(net) in nets and net not in first]
        positive = [net for net in halves if net.endswith("p")]
        others = [net for net in nets if net not in halves and net not in first]
        positions = {}
        y = first_y
        for net in first + positive + others:
            width = SUPPLY_TRACK if net in SUPPLIES else TRACK
            y += direction * width / 2
            for name in ([net, partner(net)] if net in positive else [net]):
                positions[name] = snap(y)
                self.tracks.append((name, snap(y), width))
            y += direction * (width / 2 + TRACK_SPACE)
        return positions

    def strip(self, net, x, y_from, y_to, width=METAL1_STRIP):
        """Metal1 from a terminal to its track, with a Via1 at the track."""
        reach = VIA / 2 + METAL1_END
        end = y_to + reach if y_to > y_from else y_to - reach
        box(self.cell, "metal1", x - width / 2, y_from, x + width / 2, end)
        box(self.cell, "metal1", x - VIA_PAD / 2, y_to - reach, x + VIA_PAD / 2, y_to + reach)
        square(self.cell, "via1", x, y_to, VIA)
        self.reach[net] = max(self.reach.get(net, x), x)
        self.first[net] = min(self.first.get(net, x), x)

    def extent(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        for _, y, width in self.tracks:
            y0, y1 = min(y0, y - width / 2), max(y1, y + width / 2)
        return y0, y1


def unique(items):
    return list(dict.fromkeys(items))


def centroid_order(counts):
    """Unit order that is a palindrome, with odd leftovers in the middle."""
    halves = {name: count // 2 for name, count in counts.items()}
    placed = {name: 0 for name in counts}
    half = []
    for _ in range(sum(halves.values())):
        name = max((n for n in halves if placed[n] < halves[n]), key=lambda n: (halves[n] - placed[n]) / halves[n])
        half.append(name)
        placed[name] += 1
    middle = [name for name, count in counts.items() if count % 2]
    return half + middle + half[::-1]


def split_counts(counts, rows):
    """Units of each device for every row, extras spread from both ends."""
    order = []
    for index in range(rows):
        order.append(index // 2 if index % 2 == 0 else rows - 1 - index // 2)
    shares = [dict() for _ in range(rows)]
    for name, count in counts.items():
        for row in range(rows):
            shares[row][name] = count // rows
        for row in order[:count % rows]:
            shares[row][name] += 1
    return [{name: count for name, count in share.items() if count} for share in shares]


def shared_net(names, terminals, cell):
    common = None
    for name in names:
        drain, _, source, _ = terminals[name][1]
        common = {drain, source} if common is None else common & {drain, source}
    if not common:
        raise SystemExit(f"layout: {cell} group {names} shares no diffusion net, so it cannot be interleaved")
    return sorted(common)[0]


def mos_row(row_name, segments, devices, terminals, split=False):
    """Groups of two-finger units side by side, each with its outer net on the shared diffusions
    and a dummy at both ends. A split row takes its shared diffusion and dummies down to the
    gate side, so only the drains rise to the tracks above and the drain strips stay short."""
    row = Row(row_name)
    row.mos = True
    lengths = {devices[name].l_um for order, _ in segments for name in order}
    if len(lengths) != 1:
        raise SystemExit(f"layout: row {row_name} mixes gate lengths {sorted(lengths)}")
    length = lengths.pop()

    islands = []
    for segment, (order, outer) in enumerate(segments):
        # Split into Activ islands wherever the finger width changes
        group = []
        for index, name in enumerate(order):
            width = devices[name].finger_um
            drain, gate, source, _ = terminals[name][1]
            inner = source if drain == outer else drain
            if not group or group[-1]["width"] != width:
                group.append({"width": width, "diffusions": [outer], "gates": []})
            island = group[-1]
            island["gates"] += [(gate, (segment, index)), (gate, (segment, index))]
            island["diffusions"] += [inner, outer]

        # Add a dummy at each end, tied wholly to the bulk. A dummy with its drain and source on a tail
        # makes Magic lump the tail's whole diffusion onto it, which inflates the tail capacitance.
        bulk = terminals[order[0]][1][3]
        for island, side in [(group[0], (segment, "left")), (group[-1], (segment, "right"))]:
            if outer == bulk:
                position = 0 if side[1] == "left" else len(island["gates"])
                island["gates"].insert(position, (bulk, side))
                island["diffusions"].insert(position, bulk)
            else:
                dummy = {"width": island["width"], "diffusions": [bulk, bulk], "gates": [(bulk, side)]}
                group.insert(0 if side[1] == "left" else len(group), dummy)
        islands += group

    # Place the tracks above and below
    top = max(island["width"] for island in islands) + POLY_EXTENSION + TRACK_MARGIN
    bulk = terminals[segments[0][0][0]][1][3]
    down = {outer for _, outer in segments} | {bulk} if split else set()
    north = unique(net for island in islands for net in island["diffusions"] if net not in down)
    south = unique([net for island in islands for net, _ in island["gates"]]
                   + [net for island in islands for net in island["diffusions"] if net in down])
    strap_bottom = -STRAP_GAP - STRAP_HEIGHT
    contact_y = strap_bottom + STRAP_HEIGHT / 2
    north_y = row.add_tracks(north, top, 1, [outer for _, outer in segments])
    south_y = row.add_tracks(south, strap_bottom - TRACK_MARGIN, -1)

    x = 0.0
    for island in islands:
        width = island["width"]
        diffusions, gates = island["diffusions"], island["gates"]
        left = x
        count = ((width - 2 * CONT_IN_ACTIV - CONT) // CONT_PITCH) + 1
        span = (count - 1) * CONT_PITCH + CONT
        first = snap((width - span) / 2)

        # Contact current sources near the track end only, which shortens the strips that
        # run side by side. The few microamps per finger need no more contacts.
        if length >= SOURCE_LENGTH and count > SOURCE_CONTACTS:
            count = SOURCE_CONTACTS
            first = snap(first + span - ((count - 1) * CONT_PITCH + CONT))
            span = (count - 1) * CONT_PITCH + CONT

        # Draw diffusions and fingers
        fingers, tied = [], []
        dummy = split and set(diffusions) | {net for net, _ in gates} == {bulk}
        for index, net in enumerate(diffusions):
            start = x
            x += END_DIFFUSION if index in (0, len(diffusions) - 1) else SHARED_DIFFUSION
            center = x - CONT_TO_GATE - CONT / 2 if index == 0 else start + CONT_TO_GATE + CONT / 2
            steps = range(int(count))
            if net in down and net != bulk:
                steps = steps[:PAIR_TAIL_CONTACTS]
            for step in steps:
                y = first + step * CONT_PITCH
                box(row.cell, "cont", center - CONT / 2, y, center + CONT / 2, y + CONT)
            if dummy:
                tied.append(center)
            elif net in down:
                row.strip(net, center, first + steps[-1] * CONT_PITCH + CONT + METAL1_END, south_y[net])
            else:
                row.strip(net, center, first - METAL1_END, north_y[net])
            if index < len(gates):
                fingers.append(x)
                box(row.cell, "poly", x, strap_bottom, x + length, width + POLY_EXTENSION)
                x += length
        box(row.cell, "activ", left, 0, x, width)

        # Strap each unit's gates and take them down to the gate tracks
        units = {}
        for (net, unit), finger in zip(gates, fingers):
            units.setdefault(unit, (net, []))[1].append(finger)
        for net, unit_fingers in units.values():
            center = (unit_fingers[0] + unit_fingers[-1] + length) / 2
            half = max((unit_fingers[-1] + length - unit_fingers[0]) / 2, CONT / 2 + POLY_AROUND_CONT)
            box(row.cell, "poly", center - half, strap_bottom, center + half, -STRAP_GAP)
            square(row.cell, "cont", center, contact_y, CONT)
            row.strip(net, center, contact_y + CONT / 2 + METAL1_END, south_y[net])

        # Join a dummy's diffusions to its gate contact in Metal1, because vias side by side
        # on the bulk track would break the Via1 spacing
        reach = CONT / 2 + METAL1_END
        for center in tied:
            box(row.cell, "metal1", center - METAL1_STRIP / 2, first + span + METAL1_END,
                center + METAL1_STRIP / 2, contact_y - reach)
        if tied:
            box(row.cell, "metal1", min(tied) - METAL1_STRIP / 2, contact_y - reach,
                max(tied) + METAL1_STRIP / 2, contact_y + reach)
        x += ISLAND_GAP
    return row


def pcell(model, device):
    """Flat kit PCell of one passive, made once per size by the kit's own Python."""
    if model == "rppd":
        name, parameters = "rppd", {"w": f"{device.w_um:g}u", "l": f"{device.l_um:g}u", "b": str(device.bends)}
    else:
        name, parameters = "cmim", {"w": f"{device.w_um:g}u", "l": f"{device.l_um:g}u"}
    stem = f"{name}_" + "_".join(f"{key}{value}" for key, value in parameters.items()).replace(".", "p")
    path = ROOT / "build" / "pcells" / f"{stem}.gds"
    if not path.exists():
        python = os.environ.get("PYTHON_EXE", "python3")
        subprocess.run([python, str(ROOT / "layout" / "pcell.py"), name, str(path)]
                       + [f"{key}={value}" for key, value in parameters.items()], check=True)
    library = gdstk.read_gds(str(path))
    return library.top_level()[0]


def passive_row(row_name, order, devices, terminals):
    """Resistors or capacitors side by side, each terminal strapped to its track."""
    row = Row(row_name)
    shapes = []
    x = 0.0
    for name in order:
        model, nets = terminals[name]
        source = pcell(model, devices[name])
        (x0, y0), (x1, y1) = source.bounding_box()
        dx = x - x0
        shapes.append((name, model, nets, source, dx))
        x += x1 - x0 + PASSIVE_GAP

    # Leave room for the Metal5 pads of capacitor terminals beside the bottom plates
    margin = CAP_MARGIN if any(model == "cap_cmim" for _, model, _, _, _ in shapes) else TRACK_MARGIN
    top = max(source.bounding_box()[1][1] for _, _, _, source, _ in shapes) + margin
    bottom = min(source.bounding_box()[0][1] for _, _, _, source, _ in shapes) - margin
    north = unique(nets[0] for _, _, nets, _, _ in shapes)
    south = unique(nets[1] for _, _, nets, _, _ in shapes)
    north_y = row.add_tracks(north, top, 1)
    south_y = row.add_tracks(south, bottom, -1)

    for name, model, nets, source, dx in shapes:
        for polygon in source.polygons:
            row.cell.add(polygon.copy().translate(dx, 0))
        if model == "cap_cmim":
            capacitor_terminals(row, source, dx, nets, north_y, south_y)
            continue

        # Resistor terminals are the lowest and highest Metal1 bars
        bars = [polygon.bounding_box() for polygon in source.polygons if (polygon.layer, polygon.datatype) == LAYERS["metal1"]]
        high = max(bars, key=lambda bar: bar[1][1])
        low = min(bars, key=lambda bar: bar[0][1])
        for bar, net, target in [(high, nets[0], north_y), (low, nets[1], south_y)]:
            center = dx + (bar[0][0] + bar[1][0]) / 2
            start = bar[0][1] if target is north_y else bar[1][1]
            row.strip(net, snap(center), start, target[net], TERMINAL_STRIP)
    return row


def capacitor_terminals(row, source, dx, nets, north_y, south_y):
    """Top plate up through TopMetal1 and bottom plate down through Metal5, each by a via stack."""
    def plate(layer):
        boxes = [polygon.bounding_box() for polygon in source.polygons if (polygon.layer, polygon.datatype) == LAYERS[layer]]
        (x0, y0), (x1, y1) = boxes[0]
        return x0 + dx, y0, x1 + dx, y1

    top_x0, _, top_x1, top_y1 = plate("topmetal1")
    _, bottom_y0, _, _ = plate("metal5")
    x = snap((top_x0 + top_x1) / 2)

    # Run TopMetal1 as wide as the plate, so it leaves the plate with no inner corner
    y = north_y[nets[0]]
    box(row.cell, "topmetal1", top_x0, top_y1 - 0.1, top_x1, y + TOP_VIA / 2 + TOP_VIA_IN_TOP_METAL)
    square(row.cell, "topvia1", x, y, TOP_VIA)
    square(row.cell, "metal5", x, y, TOP_VIA_PAD)
    stack(row, nets[0], x, y)

    y = south_y[nets[1]]
    box(row.cell, "metal5", x - TOP_VIA_PAD / 2, y - TOP_VIA_PAD / 2, x + TOP_VIA_PAD / 2, bottom_y0 + 0.1)
    stack(row, nets[1], x, y)


def stack(row, net, x, y):
    """Vias from Metal5 down to the Metal2 track, whose Metal3 pad keeps trunks away."""
    for via, metal in [("via4", "metal4"), ("via3", "metal3"), ("via2", None)]:
        square(row.cell, via, x, y, VIA)
        if metal:
            square(row.cell, metal, x, y, STACK_PAD)
    row.obstacles.append((x, STACK_PAD, y - STACK_PAD / 2, y + STACK_PAD / 2))
    row.reach[net] = max(row.reach.get(net, x), x)
    row.first[net] = min(row.first.get(net, x), x)


def partner(net):
    return net[:-1] + {"p": "n", "n": "p"}.get(net[-1], net[-1])


def mirrored(names, terminals):
    """True for two devices whose terminals are each other's partners."""
    if len(names) != 2:
        return False
    first, second = (terminals[name][1] for name in names)
    return first != second and all(other in (net, partner(net)) for net, other in zip(first, second))


def tap(cell, y_top, left, width):
    """A ptap strip with its vss track on top."""
    y = snap(y_top - PSD_AROUND_TAP - TAP_HEIGHT / 2)
    box(cell, "activ", left, y - TAP_HEIGHT / 2, left + width, y + TAP_HEIGHT / 2)
    box(cell, "psd", left - PSD_AROUND_TAP, y - TAP_HEIGHT / 2 - PSD_AROUND_TAP,
        left + width + PSD_AROUND_TAP, y + TAP_HEIGHT / 2 + PSD_AROUND_TAP)
    box(cell, "metal1", left, y - TAP_HEIGHT / 2 + 0.05, left + width, y + TAP_HEIGHT / 2 - 0.05)

    # Centre the contacts, so the strip is its own mirror image
    count = int((width - 0.6 - CONT) // (2 * CONT_PITCH)) + 1
    first = left + (width - (count - 1) * 2 * CONT_PITCH) / 2
    for step in range(count):
        x = snap(first + step * 2 * CONT_PITCH)
        square(cell, "cont", x, y, CONT)
        square(cell, "via1", x, y, VIA)
    return ("vss", y, SUPPLY_TRACK, left, left + width)


def draw(cell_name, sizes):
    ports, terminals = read_netlist(cell_name)
    devices = {device.name: device for device in sizes[cell_name]}
    if set(devices) != set(terminals):
        raise SystemExit(f"layout: {cell_name} netlist and size.py differ: {sorted(set(devices) ^ set(terminals))}")
    placed = [name for names, _ in PLACEMENT[cell_name] for part in names
              for name in ([part] if isinstance(part, str) else part)]
    missing = sorted(set(devices) - set(placed))
    unknown = sorted(set(placed) - set(devices))
    if missing or unknown:
        raise SystemExit(f"layout: {cell_name} has no place for {missing} and places unknown {unknown}")

    # Build every row
    rows = []
    for group, (names, count) in enumerate(PLACEMENT[cell_name]):
        members = [name for part in names for name in ([part] if isinstance(part, str) else part)]
        kinds = {isinstance(devices[name], Mos) for name in members}
        if kinds == {True}:
            for name in members:
                if devices[name].fingers % 2:
                    raise SystemExit(f"layout: {cell_name}/{name} has {devices[name].fingers} fingers; "
                                     "interleaved units take an even count")
            parts = [list(part) for part in names] if isinstance(names[0], tuple) else [names]
            shares, split = [], False
            for part in parts:
                outer = shared_net(part, terminals, cell_name)
                counts = {name: devices[name].fingers // 2 for name in part}
                if count == 1 and len(parts) == 1 and mirrored(part, terminals):
                    left, right = part
                    shares.append([([left] * counts[left] + [right] * counts[right], outer)])
                    split = True
                    continue
                shares.append([(centroid_order(share), outer) for share in split_counts(counts, count)])
            for index, segments in enumerate(zip(*shares)):
                rows.append(mos_row(f"row{group}_{index}", list(segments), devices, terminals, split))
        elif kinds == {False}:
            rows.append(passive_row(f"row{group}", names, devices, terminals))
        else:
            raise SystemExit(f"layout: {cell_name} group {names} mixes MOS and passive devices")

    # Keep a net that has one track in the whole cell local to its row, with no trunk
    counts = {}
    for row in rows:
        for net, _, _ in row.tracks:
            counts[net] = counts.get(net, 0) + 1
    local = {net for net, count in counts.items() if count == 1 and net not in SUPPLIES}

    # Centre every row on the widest one
    spans = {}
    for row in rows:
        (x0, _), (x1, _) = row.cell.bounding_box()
        spans[row] = (x0, x1)
    width = max(x1 - x0 for x0, x1 in spans.values())

    # Stack the rows downwards
    top = gdstk.Cell(cell_name)
    tracks, obstacles = [], []
    cursor = 0.0
    untapped = None
    for row in rows:
        low, high = row.extent()
        x0, x1 = spans[row]
        dx = snap((width - (x1 - x0)) / 2 - x0)
        dy = snap(cursor - high)
        for polygon in row.cell.polygons:
            top.add(polygon.copy().translate(dx, dy))
        obstacles += [(x + dx, size, low_y + dy, high_y + dy) for x, size, low_y, high_y in row.obstacles]

        # Run each track from the first strip of its net to the last
        for net, y, track in row.tracks:
            tracks.append((net, y + dy, track, dx + row.first[net] - TRACK_END, dx + row.reach[net] + TRACK_END))
        cursor = dy + low - ROW_GAP

        # Tie the substrate below MOS rows often enough to keep every device within the latch-up distance
        if row.mos and untapped is None:
            untapped = dy + high
        last = row is rows[-1] or not rows[rows.index(row) + 1].mos
        if untapped is not None and (last or untapped - cursor > TAP_SPAN):
            tracks.append(tap(top, cursor, 0.0, width))
            cursor -= TAP_HEIGHT + 2 * PSD_AROUND_TAP + ROW_GAP
            untapped = None

    # Place each trunk over the middle of its net's tracks, clear of every trunk beside it. The
    # halves of a differential net take mirror-image places, and any other net takes the axis or
    # a mirror-image pair of trunks, so both halves cross the same wires.
    reach = {}
    for net, y, track, start, end in tracks:
        if net not in local:
            low, high, inner, outer = reach.get(net, (y, y, start, end))
            reach[net] = (min(low, y), max(high, y), max(inner, start), min(outer, end))
    axis = snap(width / 2)
    differential = {net for net in reach if partner(net) != net and partner(net) in reach}
    order = sorted(reach, key=lambda net: (net in SUPPLIES, net not in differential))
    trunk_x, placed = {}, list(obstacles)

    def clear(x, trunk, low, high, space):
        return all(high + TRUNK_END + TRUNK_SPACE <= other_low or other_high + TRUNK_SPACE <= low - TRUNK_END
                   or abs(x - other_x) >= (trunk + other_trunk) / 2 + space
                   for other_x, other_trunk, other_low, other_high in placed)

    for net in order:
        if net in trunk_x:
            continue
        low, high, inner, outer = reach[net]
        trunk = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
        if net in differential:
            low, high = min(low, reach[partner(net)][0]), max(high, reach[partner(net)][1])
            ideal = (inner + outer) / 2
            side = -1 if ideal < axis else 1
            candidates = [snap(ideal + (step + 1) // 2 * TRUNK_STEP * (1 if step % 2 else -1)) for step in range(400)]
            candidates = [[x, snap(2 * axis - x)] for x in candidates
                          if (x - axis) * side >= (trunk + TRUNK_SPACE) / 2]
        else:
            candidates = [[axis]] + [[snap(axis - step * TRUNK_STEP), snap(axis + step * TRUNK_STEP)]
                                     for step in range(1, 400) if 2 * step * TRUNK_STEP >= trunk + TRUNK_SPACE]
        # Keep the long trunks of the tails and the bias wider apart, since they run side by side
        space = TRUNK_SPACE if net in differential or net in SUPPLIES else WIDE_TRUNK_SPACE
        for xs in candidates:
            if all(clear(x, trunk, low, high, space) for x in xs):
                break
        else:
            raise SystemExit(f"layout: {cell_name} has no room for the trunk of {net}")
        if net in differential:
            trunk_x[net], trunk_x[partner(net)] = [(xs[0], trunk)], [(xs[1], trunk)]
        else:
            trunk_x[net] = [(x, trunk) for x in xs]
        placed += [(x, trunk, low - TRUNK_END, high + TRUNK_END) for x in xs]

    # Run every track to its net's trunk
    spans, drawn = {}, {}
    for net, y, track, start, end in tracks:
        if net in local:
            if end - start < TRACK_MIN:
                start, end = (start + end - TRACK_MIN) / 2, (start + end + TRACK_MIN) / 2
            box(top, "metal2", start, y - track / 2, end, y + track / 2)
            drawn.setdefault(y, []).append((start, end, net))
            if net in ports:
                top.add(gdstk.Label(net, (snap((start + end) / 2), y), layer=LOCAL_TEXT[0], texttype=LOCAL_TEXT[1]))
            spans[net] = (y, y)
            continue
        for x, trunk in trunk_x[net]:
            start, end = min(start, x - trunk / 2), max(end, x + trunk / 2)
        if end - start < TRACK_MIN:
            start, end = (start + end - TRACK_MIN) / 2, (start + end + TRACK_MIN) / 2
        box(top, "metal2", start, y - track / 2, end, y + track / 2)
        drawn.setdefault(y, []).append((start, end, net))
        for x, _ in trunk_x[net]:
            square(top, "via2", x, y, VIA)
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    for net, (low, high) in spans.items():
        if net in local:
            continue
        for x, trunk in trunk_x[net]:
            box(top, "metal3", x - trunk / 2, low - TRUNK_END, x + trunk / 2, high + TRUNK_END)
        if net in ports:
            x = trunk_x[net][0][0]
            top.add(gdstk.Label(net, (x, snap(high + 0.2)), layer=PORT_TEXT[0], texttype=PORT_TEXT[1]))

    # Refuse halves of a track that meet
    for y, segments in drawn.items():
        segments.sort()
        for (_, end, net), (start, _, other) in zip(segments, segments[1:]):
            if start - end < TRACK_SPACE and net != other:
                raise SystemExit(f"layout: {cell_name} tracks of {net} and {other} meet at y = {y:.2f}")
    unused = [net for net in ports if net not in spans]
    if unused:
        raise SystemExit(f"layout: {cell_name} ports {unused} reach no device")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    output = ROOT / "build" / "gds" / f"{cell_name}.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: {cell_name} {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(rows)} rows -> {output.relative_to(ROOT)}")


def main():
    cells = sys.argv[1:] or list(PLACEMENT)
    sizes = all_devices()
    for cell_name in cells:
        if cell_name not in PLACEMENT:
            raise SystemExit(f"layout: no placement table for {cell_name}")
        draw(cell_name, sizes)


if __name__ == "__main__":
    main()
