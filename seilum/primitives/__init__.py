# ----------------------------------------------------------------------------
# primitives: parameterised analog cells
# ----------------------------------------------------------------------------

from ..errors import PointError
from .ccpair import Ccpair
from .guardring import Guardring
from .mimcap import Mimcap
from .mirror import Mirror
from .resbias import Resbias
from .stage import Stage

KINDS = {"ccpair": Ccpair, "guardring": Guardring, "mimcap": Mimcap, "mirror": Mirror, "resbias": Resbias, "stage": Stage}


def from_name(name):
    kind = name.split("_", 1)[0]
    if kind not in KINDS:
        raise PointError(f"cell {name}: unknown primitive '{kind}' (known: {', '.join(sorted(KINDS))})")
    return KINDS[kind].from_name(name)
