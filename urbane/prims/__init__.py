from urbane.prims.abut import abut
from urbane.prims.capcc import capcc
from urbane.prims.cell import Cell, read_pins, subckt_ports
from urbane.prims.mirror import mirror
from urbane.prims.mosfet import mosfet
from urbane.prims.pair import diff_pair
from urbane.prims.ring import ring
from urbane.prims.switch import switch

__all__ = ["Cell", "abut", "capcc", "diff_pair", "mirror", "mosfet", "read_pins", "ring", "subckt_ports", "switch"]
