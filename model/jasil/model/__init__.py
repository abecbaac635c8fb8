# ==============================================================================
# __init__.py  Edge-by-edge loop model of JASIL
# ==============================================================================

from jasil.model.parameters import LoopParameters, ParameterError
from jasil.model.plant import Plant

__all__ = ["LoopParameters", "ParameterError", "Plant"]
