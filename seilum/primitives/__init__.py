# ----------------------------------------------------------------------------
# primitives: parameterised analog cells
# ----------------------------------------------------------------------------

from .ccpair import Ccpair
from .mirror import Mirror
from .stage import Stage

KINDS = {"ccpair": Ccpair, "mirror": Mirror, "stage": Stage}


def from_name(name):
    kind = name.split("_", 1)[0]
    if kind not in KINDS:
        raise ValueError(f"cell {name}: unknown primitive '{kind}' (known: {', '.join(sorted(KINDS))})")
    return KINDS[kind].from_name(name)
