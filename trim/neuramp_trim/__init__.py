"""neuramp production trim procedure: two-tone records in, gain word and bias word out.

Architecture, "Trim procedure"; design review R6, R12, R17.
"""
from .record import Record, RecordError, read_record
from .fit import ToneFit, fit_two_tones
from .search import TrimResult, a_inf_db, fh_from_ratio, trim

__all__ = ["Record", "RecordError", "read_record", "ToneFit", "fit_two_tones",
           "TrimResult", "a_inf_db", "fh_from_ratio", "trim"]
