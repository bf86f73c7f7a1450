DTC stages not reset between edges at ss
========================================

The DTC runs edge after edge at 250 MHz, so every stage node must be back at
its rest level within the 2 ns half period. In the earlier netlist stage 2
rose on the active edge and stage 3 fell, and each was reset by a single fin
(an NMOS on x2 and a PMOS on x3). At ss the x3 reset device had to recharge
about 45 fF, and the dtc bench at ss (schematic) measured the second rising
edge at code 255 arriving 88 ps later than the first
(``second_edge_shift_ps = 87.883``). The same bench gave 3.2 ps at tt and
0.02 ps at ff.

Every stage now falls on the active edge and is reset by a PMOS. The reset
device on x3 has 4 fins and those on x1 and x2 have 2 fins. The input of
stage 3 comes from a 3-fin restoring inverter, so the larger reset gate does
not slow the edge into the stage-3 driver.

The dtc bench reports the shift as ``second_edge_shift_ps`` at codes 0 and
255, and it must stay within about 1 ps at every corner. The figures after the
fix are in the table below (dtc bench, schematic).

==========  =========================
corner      second_edge_shift_ps
==========  =========================
tt          0.096
ss          1.828
ff          0.001
==========  =========================

The shift at ss is down from 88 ps but still above 1 ps, so this case is not
closed. The bench starts each run from the rest levels with uic, and at ss a
rerun of code 192 from a true operating point gave an edge 5 ps later than the
uic start. Part of the 1.8 ps may therefore be the first edge starting from an
unsettled state (of the dtc or of the detector) rather than an incomplete
reset.

With each run started from a settled state (note on the dtc bench's uic
start), the second edge's shift at ss is 0.001 ps: the 1.8 ps above was the
first edge's unsettled start, and the reset is complete.
