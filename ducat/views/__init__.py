# ============================================================================
# ducat/views/__init__.py : pictures of written layouts
# ============================================================================
from ducat.views.plot import plot_gds

__all__ = ["plot_gds"]
