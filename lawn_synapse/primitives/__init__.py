# ----------------------------------------------------------------------------
# primitives/__init__.py  layout primitives of lawn-synapse
# ----------------------------------------------------------------------------

from .block import Block
from .cmim import cmim_array
from .mirror import cascoded_mirror
from .mos import device_row, hv_row, strap
from .pair import cc_pair
from .rings import guard
from .tgate import tgate

__all__ = ["Block", "cascoded_mirror", "cc_pair", "cmim_array", "device_row", "guard", "hv_row", "strap", "tgate"]
