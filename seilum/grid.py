# ----------------------------------------------------------------------------
# grid.py: manufacturing grid, pitches and snapping
# ----------------------------------------------------------------------------

from .errors import SeilumError

MANUFACTURING = 0.005
DBU = 0.001

# Pitches (um)
DEVICE = 0.01
PLACEMENT = 0.34
TRACK = 0.46
SPINE = 0.68


class GridError(SeilumError):
    pass


def steps(value, pitch=MANUFACTURING, name="value"):
    count = round(value / pitch)
    if abs(count * pitch - value) > 1e-6:
        raise GridError(f"{name} = {value:g} um is off the {pitch:g} um grid")
    return count


def snap(value, pitch=MANUFACTURING, name="value"):
    return round(steps(value, pitch, name) * pitch, 6)


def up(value, pitch=DEVICE):
    return round(-(-round(value / DBU) // round(pitch / DBU)) * pitch, 6)


def down(value, pitch=DEVICE):
    return round((round(value / DBU) // round(pitch / DBU)) * pitch, 6)


def nearest(value, pitch=MANUFACTURING):
    return round(round(value / pitch) * pitch, 6)
