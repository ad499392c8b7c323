"""Device records and junction geometry"""
from dataclasses import dataclass

# Kit layout constants for source and drain diffusion length (end and shared), in um
END_DIFFUSION_UM = 0.34
SHARED_DIFFUSION_UM = 0.38

# Grid for widths and lengths, in um
GRID_UM = 0.01


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


@dataclass
class Mos:
    """A sg13_lv MOS device with the junction geometry of its folded layout."""

    cell: str
    name: str
    kind: str
    w_um: float
    l_um: float
    fingers: int
    reason: str

    def __post_init__(self):
        # Snap each finger, not the total, because the drawn finger must sit on the grid
        self.w_um = round(snap(self.w_um / self.fingers) * self.fingers, 3)
        self.l_um = snap(self.l_um)

    @property
    def finger_um(self):
        return snap(self.w_um / self.fingers)

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"

    def junctions(self):
        """Source and drain areas (um2) and perimeters (um), drain inside for even fingers."""
        finger = self.w_um / self.fingers
        n = self.fingers
        z1, z2 = END_DIFFUSION_UM, SHARED_DIFFUSION_UM
        if n % 2:
            area = finger * (z1 + (n - 1) / 2 * z2)
            perimeter = 2 * (finger * ((n - 1) / 2 + 1) + z1 + (n - 1) / 2 * z2)
            return area, area, perimeter, perimeter
        source_area = finger * (2 * z1 + max(0, (n - 2) / 2) * z2)
        drain_area = finger * z2 / 2 * n
        source_perimeter = 2 * (finger * (2 + max(n - 2, 0) / 2) + 2 * z1 + max(n - 2, 0) / 2 * z2)
        drain_perimeter = (finger + z2) * n
        return source_area, drain_area, source_perimeter, drain_perimeter

    def parameters(self):
        area_s, area_d, perimeter_s, perimeter_d = self.junctions()
        return {
            "w": self.w_um * 1e-6,
            "l": self.l_um * 1e-6,
            "ng": self.fingers,
            "as": area_s * 1e-12,
            "ad": area_d * 1e-12,
            "ps": perimeter_s * 1e-6,
            "pd": perimeter_d * 1e-6,
        }

    def instance(self, drain, gate, source, bulk):
        """The netlist line, in the form the hand-written netlists use."""
        p = self.parameters()
        return (
            f"X{self.name} {drain} {gate} {source} {bulk} {self.model} w={self.w_um:g}u l={self.l_um:g}u ng={self.fingers}"
            f" as={p['as']:.4g} ad={p['ad']:.4g} ps={p['ps']:.4g} pd={p['pd']:.4g}"
        )


@dataclass
class Passive:
    """A kit resistor (rppd) or capacitor (cap_cmim), sized by w, l and, for rppd, bends."""

    cell: str
    name: str
    model: str
    w_um: float
    l_um: float
    reason: str
    bends: int = 0

    def __post_init__(self):
        self.w_um = snap(self.w_um)
        self.l_um = snap(self.l_um)

    def parameters(self):
        values = {"w": self.w_um * 1e-6, "l": self.l_um * 1e-6}
        if self.model == "rppd":
            values["b"] = self.bends
        return values
