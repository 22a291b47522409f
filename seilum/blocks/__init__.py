# ----------------------------------------------------------------------------
# blocks: cells placed and wired from primitives and kit cells
# ----------------------------------------------------------------------------

from .ckload import Ckload
from .ffvco import Ffvco

BLOCKS = {"ckload": Ckload, "ffvco": Ffvco}
PLANNED = {"coladc": "the column assembly, a row of signoff/pending"}
