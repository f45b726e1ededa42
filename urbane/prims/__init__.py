from urbane.prims.cell import Cell, read_pins, subckt_ports
from urbane.prims.mirror import mirror
from urbane.prims.mosfet import mosfet

__all__ = ["Cell", "mirror", "mosfet", "read_pins", "subckt_ports"]
