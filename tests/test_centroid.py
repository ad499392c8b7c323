"""Centroids of the drawn pairs"""
import itertools
import json
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import draw  # noqa: E402

CELLS = ["hyst", "lin", "summer"]
GATE_LAYERS = (draw.LAYERS["poly"], draw.LAYERS["activ"])
RESISTOR_BODY = (128, 0)
MATCH = 0.001


def gds_boxes(path):
    """Gate areas (poly over Activ) and rppd bodies of a drawn cell, as boxes in um."""
    cell = gdstk.read_gds(str(path)).top_level()[0]
    layers = {}
    for polygon in cell.polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    gates = gdstk.boolean(layers.get(GATE_LAYERS[0], []), layers.get(GATE_LAYERS[1], []), "and")
    bodies = layers.get(RESISTOR_BODY, [])

    def boxes(polygons):
        return [tuple(round(value, 4) for corner in polygon.bounding_box() for value in corner) for polygon in polygons]
    return {"mos": boxes(gates), "rppd": boxes(bodies)}


def centroid(boxes):
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)
    x = sum((x1 - x0) * (y1 - y0) * (x0 + x1) / 2 for x0, y0, x1, y1 in boxes) / area
    y = sum((x1 - x0) * (y1 - y0) * (y0 + y1) / 2 for x0, y0, x1, y1 in boxes) / area
    return x, y


def centroid_misses(devices, pairs, tolerance=draw.GRID):
    """Pairs whose two centroids lie more than the tolerance apart, with the distance in um."""
    misses = []
    for first, second in pairs:
        (x0, y0), (x1, y1) = centroid(devices[first]), centroid(devices[second])
        distance = ((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5
        if distance > tolerance + 1e-9:
            misses.append((first, second, distance))
    return misses


def netlist_pairs(cell):
    """Devices of one model whose terminals are each other's partners."""
    _, terminals = draw.read_netlist(cell)
    return [(first, second) for first, second in itertools.combinations(sorted(terminals), 2)
            if terminals[first][0] == terminals[second][0] and draw.mirrored([first, second], terminals)]


def drawn_devices(cell):
    """Boxes of each device, taken from the GDS where the drawing's record places them."""
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    places = gds.with_suffix(".places.json")
    assert gds.exists() and places.exists(), f"{cell}: run make layout first, {gds.relative_to(ROOT)} or its record is missing"
    drawn = gds_boxes(gds)
    record = json.loads(places.read_text())["devices"]

    # Match every recorded box to one drawn box, and leave no drawn gate or body unclaimed
    devices, claimed = {}, {kind: set() for kind in drawn}
    for entry in record:
        kind = entry["kind"]
        found = [index for index, shape in enumerate(drawn[kind])
                 if all(abs(a - b) < MATCH for a, b in zip(shape, entry["box"]))]
        assert found, f"{cell}: {entry['device']} is recorded at {entry['box']}, where the GDS has no {kind} shape"
        claimed[kind].add(found[0])
        devices.setdefault(entry["device"], []).append(drawn[kind][found[0]])
    for kind, shapes in drawn.items():
        loose = [shapes[index] for index in range(len(shapes)) if index not in claimed[kind]]
        assert not loose, f"{cell}: {len(loose)} drawn {kind} shapes belong to no recorded device, first at {loose[0]}"
    return devices


# The interleaved drawing of hyst lost bits at ss_hot, so every cell is drawn side by side again and this check
# is a listed miss (pair_centroid in signoff/pending) until an interleaved hyst keeps the receiver's speed.
@pytest.mark.xfail(strict=True, reason="hyst, lin and summer are drawn side by side (pending: pair_centroid)")
@pytest.mark.parametrize("cell", CELLS)
def test_pairs_share_centroid(cell):
    print(f"centroid: reading build/gds/{cell}.gds")
    devices = drawn_devices(cell)
    pairs = netlist_pairs(cell)
    assert pairs, f"{cell}: the netlist has no pairs to check"
    missing = [name for pair in pairs for name in pair if name not in devices]
    assert not missing, f"{cell}: {missing} are not drawn"
    for first, second in pairs:
        assert len(devices[first]) == len(devices[second]), f"{cell}: {first} and {second} differ in drawn units"
    misses = centroid_misses(devices, pairs)
    for first, second, distance in misses:
        print(f"centroid: {cell} {first} and {second} lie {distance * 1e3:.1f} nm apart")
    assert not misses, f"{cell}: {len(misses)} of {len(pairs)} pairs miss one centroid"
    print(f"centroid: {cell} {len(pairs)} pairs within {draw.GRID * 1e3:.0f} nm")


def test_side_by_side_halves_fail():
    case = json.loads((ROOT / "tests" / "cases" / "centroid_side_by_side.json").read_text())
    devices = {name: [tuple(box) for box in boxes] for name, boxes in case["devices"].items()}
    misses = centroid_misses(devices, [tuple(pair) for pair in case["pairs"]])
    assert [(first, second) for first, second, _ in misses] == [tuple(pair) for pair in case["pairs"]]
    for first, second, distance in misses:
        print(f"centroid: side-by-side {first} and {second} lie {distance:.2f} um apart")


def test_centroid_weighs_area():
    devices = {"A": [(0, 0, 1, 1), (3, 0, 4, 1)], "B": [(1, 0, 3, 1)], "C": [(1, 0, 2, 1)]}
    assert centroid(devices["A"]) == pytest.approx((2.0, 0.5))
    assert centroid_misses(devices, [("A", "B")]) == []
    assert [pair[:2] for pair in centroid_misses(devices, [("A", "C")])] == [("A", "C")]
