# ============================================================================
# ducat/primitives/__init__.py : layout primitives
# ============================================================================
from ducat.primitives.mirror import InterdigitatedMirror
from ducat.primitives.mos_array import MosArray

__all__ = ["InterdigitatedMirror", "MosArray"]
