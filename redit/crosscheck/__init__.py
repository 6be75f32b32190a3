"""An independent bench for our Liberty files.

It shares with the characteriser (redit.char) only the extracted netlist and the corner
(process section, supply, temperature). Everything else is its own: the Liberty reader
(libread), the decks (decks), the waveform measurement done in numpy on ngspice's binary
raw files (raw, wave), and the limits (compare). Run: python -m redit.crosscheck <cell>.

Flip-flops and latches: seqmodel (the cell's ff/latch group), seqbench (experiments, decks
and the bracketing search with the criterion "clock -> Q pushed out by 10% or wrong value
stored"), seqmeasure (every figure, one process pool), seqcompare (the Liberty's ff/latch
groups, arcs, constraints, pulse widths, clock power and leakage against them), seqnet (the
netlist switch: extracted, schematic, kit). Run: python -m redit.crosscheck.seqcheck [cells].
"""
