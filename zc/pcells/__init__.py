# =============================================================================
# zc/pcells/__init__.py  PCell library ZC and its fixed variants
# =============================================================================

import klayout.db as db

from zc.pcells.cinv import Cinv
from zc.pcells.fa20c import Fa20c
from zc.pcells.xnxo2 import XnXo2

LIBRARY = "ZC"

# -- Drawn cells ---------------------------------------------------------------
# Each library cell is one PCell at fixed parameters.

VARIANTS = {
    "zc_xnxo2_1": ("zc_xnxo2", {"wn": 0.40, "wp": 0.62, "wn_inv": 0.74, "wp_inv": 1.12}),
    "zc_cinv_2":  ("zc_cinv", {"wn": 1.48, "wp": 2.24, "wn_inner": 0.74, "wp_inner": 1.12}),
    "zc_fa20c_1": ("zc_fa20c", {"wn": 0.40, "wp": 0.62, "wn_inv": 0.74, "wp_inv": 1.12,
                                "wn_sum": 0.40, "wp_sum": 0.62, "wn_carry": 0.74, "wp_carry": 1.12}),
}


class ZcLibrary(db.Library):

    def __init__(self):
        super().__init__()
        self.description = "zonal-carry complemented-carry adder cells"
        self.layout().register_pcell("zc_xnxo2", XnXo2())
        self.layout().register_pcell("zc_cinv", Cinv())
        self.layout().register_pcell("zc_fa20c", Fa20c())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = ZcLibrary()
    return _library
