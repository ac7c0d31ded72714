# ============================================================================
# ducat/sizing/__init__.py : hand sizing from gm/ID tables
# ============================================================================
from ducat.sizing.gmid import (DEVICES, OutsideTable, Point, Row, Table, TableError, TableGarbled, TableMissing,
                               load_table, table_path)

__all__ = ["DEVICES", "OutsideTable", "Point", "Row", "Table", "TableError", "TableGarbled", "TableMissing",
           "load_table", "table_path"]
