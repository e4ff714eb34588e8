from .dwell import (Dwell, Record, Worst, fit_dwells, gain_error_db, measure_dwells, ramp_dwells,
                    read_record, restart_dwell, split_dwells, vector_error_pct)
from .sinefit import SineFit, fit_sine, phasor

__all__ = [
    "Dwell", "Record", "SineFit", "Worst", "fit_dwells", "fit_sine", "gain_error_db",
    "measure_dwells", "phasor", "ramp_dwells", "read_record", "restart_dwell", "split_dwells",
    "vector_error_pct",
]
