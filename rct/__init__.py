"""jewdac reduced-code linearity (rct) and gain-trim search. See rct.core for the method."""

from .core import (ELEMENTS, UNITS, NCODES, NOMINAL_FS, K0, R_TRIM, TRIM_MIN, TRIM_MAX,
                   RctError, MeasurementError, ImplausibleError, OutOfSpanError,
                   Measurement, Rebuild, TrimResult,
                   lsb, nominal_fs, element_states, measured_transitions, rct_codes, transition,
                   code_map, format_map, steps, rebuild, linearity, check_plausible,
                   read_measurement, write_measurement, predict_trim, trim_search)

__all__ = [n for n in dir() if not n.startswith("_")]
