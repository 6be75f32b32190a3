"""The cell compiler: a hand-written CDL subcircuit in, a DRC-clean layout out.

devices  CDL devices as placeable transistors (fingers for wide ones)
place    gate columns with shared diffusion, ordered by a search (exhaustive for small cells,
         annealing for large ones) or a hint
grid     the routing grid of one placement: columns x levels, who may use what
route    a negotiated router over that grid (Metal1, then Metal2 tracks), net by net
build    the geometry: Activ, GatPoly, Cont, straps, wires, pins (gdstk via redit.layout)
cli      python -m redit.compiler CDL SUBCKT [--gds OUT] [--lef OUT]
"""


class CompileError(ValueError):
    """A cell that cannot be compiled; the message names the cell and what failed, and
    `column` the slot where it failed when there is one (where more room would help)."""

    def __init__(self, message, column=None):
        super().__init__(message)
        self.column = column
