# ============================================================================
# ducat/blocks/__init__.py : circuit blocks built from the primitives
# ============================================================================
from ducat.blocks.bias import BiasMaster
from ducat.blocks.ota import Ota

__all__ = ["BiasMaster", "Ota"]
