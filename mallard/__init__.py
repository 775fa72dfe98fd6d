# mallard measurement package


class MallardError(Exception):
    """Raised when a raw file or a measurement cannot be trusted."""


from mallard.rawfile import RawPlot, read_raw, resolve_path  # noqa: E402
from mallard.measures import (  # noqa: E402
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
