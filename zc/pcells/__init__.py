# =============================================================================
# zc/pcells/__init__.py  PCell library ZC and its fixed variants
# =============================================================================

import klayout.db as db

from zc.pcells.xnxo2 import XnXo2

LIBRARY = "ZC"

# -- Drawn cells ---------------------------------------------------------------
# Each library cell is one PCell at fixed parameters.

VARIANTS = {
    "zc_xnxo2_1": ("zc_xnxo2", {"wn": 0.40, "wp": 0.62, "wn_inv": 0.74, "wp_inv": 1.12}),
}


class ZcLibrary(db.Library):

    def __init__(self):
        super().__init__()
        self.description = "zonal-carry complemented-carry adder cells"
        self.layout().register_pcell("zc_xnxo2", XnXo2())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = ZcLibrary()
    return _library
