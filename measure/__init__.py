"""Figures of merit from ngspice records of the waver-trim reference."""

from measure.errors import MeasureError

__all__ = ["MeasureError"]
