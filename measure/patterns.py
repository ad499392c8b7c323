"""Bit patterns of the receiver benches"""
from dataclasses import dataclass

from .prbs import CHECKED_BITS, LEAD_BITS, prbs7
from .runs import run_length_pattern


@dataclass(frozen=True)
class Pattern:
    title: str
    bits: tuple
    rate_gbps: float
    is_prbs7: bool

    @property
    def period(self):
        return 1e-9 / self.rate_gbps


PATTERNS = {
    "prbs7_5g": Pattern("PRBS7", tuple(prbs7(LEAD_BITS + CHECKED_BITS)), 5.0, True),
    "prbs7_8g": Pattern("PRBS7", tuple(prbs7(LEAD_BITS + CHECKED_BITS)), 8.0, True),
    "runs_5g": Pattern("Run-length", tuple(run_length_pattern()), 5.0, False),
}
