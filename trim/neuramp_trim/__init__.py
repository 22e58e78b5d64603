"""neuramp production trim procedure: two-tone records in, gain word and bias word out.

Architecture, "Trim procedure"; design review R6, R12, R17, R27, R32.
"""
from .record import Record, RecordError, parse_record, read_record, write_record
from .fit import ToneFit, fit_two_tones
from .search import TrimResult, a_inf_db, fh_from_ratio, predict_bcode, predict_gcode, trim

__all__ = ["Record", "RecordError", "parse_record", "read_record", "write_record", "ToneFit",
           "fit_two_tones", "TrimResult", "a_inf_db", "fh_from_ratio", "predict_bcode",
           "predict_gcode", "trim"]
