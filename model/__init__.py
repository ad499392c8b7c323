"""Behavioural model of the acrx receiver"""
from .figures import FIGURES, NAMES, FigureError, validate
from .receiver import fitted, margins, receives, run, sensitivity

__all__ = ["FIGURES", "NAMES", "FigureError", "validate", "fitted", "margins", "receives", "run", "sensitivity"]
