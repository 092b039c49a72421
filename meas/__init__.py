"""Post-processing of Commuta's benches.

chain, quiet and zin read the ASCII files that the decks leave with ngspice's `wrdata` (after
`linearize`, with `wr_singlescale` and `wr_vecnames`) and print their figures as `name = number`.
The definitions are those of architecture.md, "Benches and figures"; the chopper noise folding is
the model's (model.fold). Every failure is a MeasError: the
command line prints it on stderr and exits with status 2, never a figure.
"""
from .io import MeasError  # noqa: F401
