# mallard measurement package


from mallard.errors import MallardError
from mallard.rawfile import RawPlot, read_raw, resolve_path
from mallard.measures import (
    EdgeResult,
    ThdResult,
    impedance,
    impedance_at,
    step_overshoot,
    thd,
    worst,
)

__all__ = [
    "EdgeResult",
    "MallardError",
    "RawPlot",
    "ThdResult",
    "impedance",
    "impedance_at",
    "read_raw",
    "resolve_path",
    "step_overshoot",
    "thd",
    "worst",
]
