# ------------------------------------------------------------------------------
# __init__.py: measurements of the dowsefe benches
# ------------------------------------------------------------------------------
class MeasureError(ValueError):
    """Input missing, garbled or too short, or a result that can't be decided."""


from dowsefe.table import read_table  # noqa: E402
from dowsefe.pulse import baseline, peak, recovery_time, residual_pct, count_events  # noqa: E402
from dowsefe.inl import inl_pct  # noqa: E402
from dowsefe.noise import enc_electrons  # noqa: E402
from dowsefe.loop import phase_margin  # noqa: E402
from dowsefe.settle import settle_time  # noqa: E402

__all__ = ["MeasureError", "read_table", "baseline", "peak", "recovery_time", "residual_pct",
           "count_events", "inl_pct", "enc_electrons", "phase_margin", "settle_time"]
