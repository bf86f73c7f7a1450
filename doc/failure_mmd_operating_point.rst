Divider bench without an operating point at ss
==============================================

The first ss run of the mmd bench stopped before its first edge. Newton found
no operating point for the divider (gmin stepping and source stepping both
failed) and the transient aborted with "Transient op failed, timestep too
small" (hand run in build/work/mmd2, ss, schematic). The same deck with the
divider driven by ideal sources failed the same way, while each cell alone
(div23_tspc, div23) and the kit cells alone converged. At tt the op of the
whole chain converges, and ss and ff had not been run before.

The divider has no single rest state. The TSPC cell holds dynamic nodes that
float while its clock stands still, and the static cells and the output latch
are bistable, so the op is a search for one of many balance points. In use
the clock never stands, and the state after a few input cycles does not
depend on where it started.

The bench now starts every run from rest (uic), as the ring bench does. Out
rises at once from rest, and its first cycle, which the bench does not
check, ends 18.6 to 19.6 input periods later at ss. The cells are unchanged.
With this start the ss and ff runs complete (signoff sim signoff/portem.toml
mmd --corner ss and ff, schematic). At tt the delay from rest, 138.3 ps at
9.81 GHz, agrees with the 138.1 to 138.4 ps of the op start at 9.4 GHz.
