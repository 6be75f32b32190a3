"""Sign-off wrappers around the kit's checkers: KLayout DRC and LVS, Magic extraction,
an XOR against the kit's own cells, and assembly of abutment test layouts.

The checkers only judge; none of them draws a cell of ours."""
