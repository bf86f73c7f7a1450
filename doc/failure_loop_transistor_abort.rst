Loop runs on transistors: aborts and a start out of lock
=========================================================

The first loop bench ran its ten cycles on transistors from a start under
``uic``: supplies full at t = 0, the bias block, pump, ctrl and filter set by
``.ic``, and every other node at 0 V. In CI these runs stopped with
"timestep too small" (tt at 43.6 ns, "trouble with node vpreset#branch"; ss
at 15.1 ns), and a rerun at tt found that the run that did finish was out of
lock, its ring at 181 to 195 ps against a 172 ps fit.

What the runs showed
--------------------

The aborting deck (tt, planted lead) was rerun unchanged in this work and
stopped again at 43.57 ns at vpreset#branch. Two reruns, each with one
change, both ran to their end:

* ``.option xtrtol=7`` (ngspice had cut trtol to 1 for the whole deck
  because of the co-simulation's XSPICE devices), preset still an ideal
  source.
* preset through 1 kOhm, trtol still 1.

So neither change alone is the cause. The abort is a fragile numerical event
that moves with any small change of the step sequence, and a run is only as
safe as its step sequence is gentle. The start under ``uic`` is what made the
steps violent, and it also explains the start out of lock:

* ``.ic`` cannot set a device's internal nodes, so under ``uic`` every
  BSIM-CMG device starts with its internal drain and source at 0 V. A run
  started under ``uic`` from a complete set of node voltages, taken at the
  end of an earlier run of the same deck, still lost its first ring periods
  (312 to 367 ps against 171 ps) and kicked ctrl up by 2.6 mV.
* The same start without ``uic`` (the node voltages hold every node while
  ngspice finds the operating point, and the run starts from that point)
  went on smoothly, the ring at 170.81 to 170.83 ps.
* Every kick reaches the bias block. A kick on ivco couples into the gate of
  its output mirror, and the block's switched-capacitor loop takes about
  0.1 us to recover, so the ring's current and period drift long after the
  start. A jump of the reference's phase does the same: a run whose
  reference moved 0.6 ns against the state it started from had its ring
  speed up by 1% within 14 ns, with ctrl held still by preset.

Fix
---

* No run of the whole IP starts under ``uic``. Its first state is put
  together from the blocks' own runs: bias block, pump and reference buffer
  from a 248 ns settling at the reference phase of the run's start, the ring
  and divider from a run of the bias-fed ring, the DTC and detector from the
  DTC transfer run, ctrl and the filter at vmid. With all of them held,
  ngspice finds the operating point that it could not find from the bias
  state alone. The ring-and-divider run and the DTC runs themselves start
  under ``uic`` (Newton finds no operating point for the divider, nor for
  the DTC with its detector at ff), and only their own blocks' nodes are
  kept. The DTC runs settle for 1.2 ns before the reference edge, and their
  delay matches that of a run from a settled state within 0.01 ps at tt.
* A pre-roll with preset held and the logic in reset runs from that state
  until the ring's period in the second half of a segment is within 0.1% of
  the first half's. Each segment and the ten-cycle run start from every node
  voltage at the end of the one before.
* The ten-cycle run places the reference so that ref_d meets the divider's
  edges. Since that moves the reference's phase, its bias block and
  reference buffer start from their own settled state at the new phase.
* Every bench input (en, preset, rst_n, the DTC code in the transfer run)
  goes through 1 kOhm with 20 ps edges, the co-simulated decks set
  ``xtrtol=7``, and stop times sit 37 ps off the reference grid, since runs
  that stopped on it aborted in their last step.

Settling run step
-----------------

The settling run (behavioural ring and divider, everything else on
transistors, the logic co-simulated) had used a 3 ps step. Larger steps
aborted it with "timestep too small" at the first divider edge (1.6 ns) for
10 ps, and at 11 to 31 ns for 4 to 7 ps. At 10 ps the abort stayed with
xtrtol 7 or 1, minbreak 1e-13, the logic's inputs held still (no events),
slower bridge edges, 20 fF on every bench input, a slower edge-source
output, gear integration, xmu of 0.45 and 0.3, rshunt and itl4=100; cshunt of
1e-17 only moved it to 5.6 ns, and a softer modulus input of the edge source
to 3.4 ns. Then 4 ps aborted at tt at 293 ns, and 3 ps at ff at 185 ns. The
cause is not found. The settling run now takes a 2 ps step, at which none of
the runs on transistors has aborted.
