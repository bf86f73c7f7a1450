Loop runs on transistors abort near their end
=============================================

In the CI run of the loop bench, ngspice stopped with "timestep too small"
and "trouble with node vpreset#branch" in the run on transistors with the
planted reference lead at tt (at 43.6 ns of 46.6 ns), in both runs on
transistors at ss (at 15.1 ns), and in the DTC preset run at ff (at 5 ns,
code 255). The bench exits non-zero on any abort, so it printed no figure at
any corner, although its settling runs had finished (5.3 ps at tt, 2.6 ps at
ss). A development run at tt with the same decks and an older preset went
through: every one of nine divider cycles counted right, the planted lead
moved the filter's charge by -0.78 fC against the run without it, and the IP
drew 8.1 mW.

The aborts come at different times in different runs, always with every
analog block on transistors, the kit cells' parasitic networks and the
co-simulation bridges in one deck. Larger steps made them more frequent in
the settling run, and moving a run's stop time off the reference grid cured
one in a development run. The cause is not found yet. The next things to try
are a smaller maximum step in the last cycles, gear integration on the
transistor runs alone, and the .cdl views of the kit cells for the restoring
inverters.
