# ----------------------------------------------------------------------------
# errors.py: the library's error classes
# ----------------------------------------------------------------------------


class SeilumError(ValueError):
    pass


class PointError(SeilumError):
    pass
