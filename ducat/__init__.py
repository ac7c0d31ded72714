# ============================================================================
# ducat/__init__.py : analog layout primitives for SKY130
# ============================================================================
from ducat.kits import Kit, get_kit
from ducat.primitives import InterdigitatedMirror, MosArray

__all__ = ["Kit", "get_kit", "InterdigitatedMirror", "MosArray"]
