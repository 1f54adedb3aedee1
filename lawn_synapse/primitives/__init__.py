# ----------------------------------------------------------------------------
# primitives/__init__.py  layout primitives of lawn-synapse
# ----------------------------------------------------------------------------

from .block import Block
from .cmim import cmim_array
from .mos import hv_row, strap
from .rings import guard
from .tgate import tgate

__all__ = ["Block", "cmim_array", "guard", "hv_row", "strap", "tgate"]
