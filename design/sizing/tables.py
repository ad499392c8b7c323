"""gm/ID tables"""
import csv
import math
from pathlib import Path

TABLES = Path(__file__).resolve().parents[2] / "build" / "tables"


class Table:
    """One device kind's sweep at VDS of 0.6 V, per micron of width."""

    def __init__(self, kind, folder=TABLES):
        path = Path(folder) / f"{kind}.csv"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run 'make tables' first")
        self.kind = kind
        self.rows = {}
        with open(path) as handle:
            for row in csv.DictReader(handle):
                record = {key: float(value) for key, value in row.items()}
                self.rows.setdefault(record["l_um"], []).append(record)
        if not self.rows:
            raise ValueError(f"{path} holds no points")

    def lengths(self):
        return sorted(self.rows)

    def at_gm_id(self, l_um, gm_id):
        """Interpolate the sweep at one gm/ID, in strong to moderate inversion."""
        points = [r for r in self.rows[l_um] if r["ids"] > 1e-9 * r["w_um"]]
        points = [(r["gm"] / r["ids"], r) for r in points]

        # Walk down from weak inversion so the first bracket is the one above threshold
        points.sort(key=lambda item: item[1]["vgs"])
        for (ratio_low, low), (ratio_high, high) in zip(points, points[1:]):
            if (ratio_low - gm_id) * (ratio_high - gm_id) <= 0 and ratio_low != ratio_high:
                t = (gm_id - ratio_low) / (ratio_high - ratio_low)
                return self._per_um({key: low[key] + t * (high[key] - low[key]) for key in low}, gm_id)
        raise ValueError(f"gm/ID of {gm_id} is outside the {self.kind} sweep at L={l_um} um")

    def width_um(self, l_um, gm_id, current_a):
        """Width that carries current_a at one gm/ID."""
        return current_a / self.at_gm_id(l_um, gm_id)["id_per_um"]

    @staticmethod
    def _per_um(record, gm_id):
        width = record["w_um"]

        # Add the overlap capacitances, which are about as large as the intrinsic gate charge here
        gate = record["cgg"] + record["cgsol"] + record["cgdol"]
        miller = record["cgd"] + record["cgdol"]
        return {
            "gm_id": gm_id,
            "vgs": record["vgs"],
            "vth": record["vth"],
            "vdsat": record["vdss"],
            "id_per_um": record["ids"] / width,
            "cgg_per_um": gate / width,
            "cgd_per_um": miller / width,
            "cdd_per_um": record["cdd"] / width,
            "gds_gm": record["gds"] / record["gm"],
            "ft": record["gm"] / (2 * math.pi * gate),
        }


def load():
    return {"nmos": Table("nmos"), "pmos": Table("pmos")}
