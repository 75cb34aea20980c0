"""Circuit models of the thesis, each derived in sympy and evaluated in NumPy."""

from .common import DimensionError, ModelError

__all__ = ["DimensionError", "ModelError"]
