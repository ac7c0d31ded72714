# ============================================================================
# ducat/emit/__init__.py : SPICE, GDS and LEF writers
# ============================================================================
from ducat.emit.gds import write_gds
from ducat.emit.lef import lef_text
from ducat.emit.spice import block_text, subckt_text

__all__ = ["block_text", "lef_text", "subckt_text", "write_gds"]
