PFD without a DC operating point
================================

The first TSPC detector had no keeper on its set nodes (ub, db). While ref
and fb are low, nothing drives those nodes, so ngspice found no operating
point and the transient aborted with "Timestep too small" before the first
edge (build/work/pfdcp, bench tranpc.py, tt, schematic).

A weak cross-coupled keeper (one fin, l=40n) now holds each set node from its
complement buffer. The set stack overrides it, and the reset pulse, delays
and dead-zone figures were measured with the keeper in place.
