Loop runs on transistors: aborts and a start out of lock
=========================================================

The loop bench makes two runs at each corner. The settling run has a
behavioural edge source for the ring and divider, every other block on
transistors and the modulator co-simulated through d_cosim. The ten-cycle run
has the whole IP on transistors. Both stopped with "timestep too small" at one
time or another, and the first ten-cycle runs also started out of lock. This
note covers both problems. The second one, the settling run's time step, took
most of the work, because its 2 ps step made the loop bench miss its budget of
30 CPU minutes a corner.

Ten-cycle runs started under uic
--------------------------------

Symptom
~~~~~~~

The first ten-cycle runs started under ``uic``, with the supplies full at
t = 0, the bias block, pump, ctrl and filter set by ``.ic`` and every other
node at 0 V. In CI they stopped with "timestep too small" (tt at 43.6 ns,
"trouble with node vpreset#branch", and ss at 15.1 ns). A rerun at tt that
did finish was out of lock, with its ring at 181 to 195 ps against a 172 ps
fit.

Runs
~~~~

We reran the aborting deck (tt, planted lead) unchanged, and it stopped again
at 43.57 ns at vpreset#branch. Two reruns with one change each ran to their
end: ``.option xtrtol=7`` with preset still an ideal source, and preset
through 1 kOhm with trtol still 1. So neither change alone is the cause, and
the abort moves with any small change of the step sequence.

Three more runs showed what the start under ``uic`` does:

* ``.ic`` cannot set a device's internal nodes, so under ``uic`` every
  BSIM-CMG device starts with its internal drain and source at 0 V. A run
  started under ``uic`` from a complete set of node voltages, taken at the end
  of an earlier run of the same deck, still lost its first ring periods (312
  to 367 ps against 171 ps) and kicked ctrl up by 2.6 mV.
* The same start without ``uic`` went on smoothly, with the ring at 170.81
  to 170.83 ps. The node voltages hold every node while ngspice finds the
  operating point, and the run starts from that point.
* Every kick reaches the bias block, whose switched-capacitor loop takes
  about 0.1 us to recover. A run whose reference moved 0.6 ns against the
  state it started from had its ring speed up by 1% within 14 ns, with ctrl
  held still by preset.

Fix
~~~

No run of the whole IP starts under ``uic``. Its first state is put together
from the blocks' own runs: bias block, pump and reference buffer from a
248 ns settling at the reference phase of the run's start, the ring and
divider from a run of the bias-fed ring, the DTC and detector from the DTC
transfer run, and ctrl and the filter at vmid. The ring-and-divider run and
the DTC runs start under ``uic``, since Newton finds no operating point for
the divider, nor for the DTC with its detector at ff, and only their own
blocks' nodes are kept. The DTC runs settle for 1.2 ns before the reference
edge, and their delay matches that of a settled start within 0.01 ps at tt.

A pre-roll with preset held and the logic in reset then runs until the ring's
period in the second half of a segment is within 0.1% of the first half's.
The ten-cycle run places the reference so that ref_d meets the divider's
edges, and its bias block and reference buffer start from their own settled
state at that new phase. Every bench input (en, preset, rst_n and the DTC
code in the transfer run) goes through 1 kOhm with 20 ps edges, the
co-simulated decks set ``xtrtol=7``, and stop times sit 37 ps off the
reference grid, since runs that stopped on it aborted in their last step.

Settling run time step
----------------------

Symptom
~~~~~~~

The design wants the settling run's step to grow to about 10 ps between
edges. Every step of 3 ps and more aborted with "timestep too small" at some
corner: 10 ps at the first divider edge (1.6 ns), 4 ps at tt at 293 ns and
3 ps at ff at 185 ns. The run therefore took a 2 ps step, which cost 17 CPU
minutes at tt and most of the loop bench's 30.4 to 31.6 CPU minutes a corner
in CI.

Runs
~~~~

Earlier work had tried these at 10 ps, and none of them stopped the abort:
xtrtol 7 and 1, minbreak 1e-13, the logic's inputs held still, slower bridge
edges, 20 fF on every bench input, a slower edge-source output, gear
integration, xmu of 0.45 and 0.3, rshunt and itl4=100. A cshunt of 1e-17
moved the abort to 5.6 ns and a softer modulus input of the edge source
moved it to 3.4 ns.

We cut the settling deck at tt down to its first 6 to 20 ns, where it aborts
within seconds, and changed one thing at a time. The longest step is 10 ps
in every run unless the change says otherwise.

.. list-table::
   :header-rows: 1

   * - change to the settling deck
     - result
   * - none
     - abort at 1.635 ns as the first divider edge rises; every step from
       1.245 ns on is 10 ps, through the rise of ref_d, the detector's reset
       and the divider edge
   * - default solver instead of KLU
     - abort at 1.625 ns
   * - gear 2 instead of trap
     - abort at 1.635 ns, the same time point
   * - edge source's phase integrator held at its start, so that its window,
       modulus and frequency do nothing
     - abort at 3.415 ns as ref_d falls
   * - edge source's frequency node in GHz instead of Hz
     - abort at 1.635 ns
   * - adc_bridge inputs taken away (early held low, the logic clocked by
       its own pulse source instead of div_clk)
     - abort at 3.415 ns, "trouble with node en"
   * - the kit flip-flop alone, 60 ps clock and 120 ps data edges, 40 ns
     - no abort
   * - chgtol 1e-17
     - no abort in 6 ns; abort at 11.49 ns in 20 ns, on a falling divider
       edge entered with a 10 ps step
   * - xtrtol 1
     - abort at 5.66 ns
   * - chgtol 1e-17 with xtrtol 1, 2, 3 or 4
     - no abort in 20 ns; at the edges the step falls to 0.6 to 3.5 ps
   * - chgtol 1e-17 and xtrtol 4, whole run
     - no abort at tt and ss (9.8 and 7.4 CPU minutes, against 17 at 2 ps);
       abort at 43.5 ns at ff, on a falling divider edge entered with a
       10 ps step
   * - a guard that holds the step near 2 ps at the divider edges, default
       chgtol
     - abort at 11.49 ns on a falling divider edge, with steps of 1.7 to
       2.2 ps through it
   * - the guard, chgtol 1e-16, xtrtol 4 (ff)
     - abort at 7.48 ns on a falling divider edge, steps of 1.3 to 2.3 ps
   * - the guard, chgtol 1e-17, xtrtol 4 (ff)
     - no abort in 50 ns; the steps through the same edge are 0.5 to 0.9 ps
   * - the guard, chgtol 1e-17, xtrtol 7 (ff)
     - abort at 3.54 ns; the guard only brings the step down to 7 ps

When the matrix goes singular at an abort, the first nodes that KLU names
lie inside the detector's two kit flip-flops (xpfd.xsample and
xpfd.xresolve), and every abort falls on an edge that reaches them: the divider edge at their D input
or ref_d at their clock. A change of the adc_bridge (10 ps delays, or
thresholds of 0.3 and 0.4 V) let the guarded run with the default chgtol
pass 12 ns, yet did not help at a plain 10 ps step nor with chgtol 1e-16, so
the bridges only move the abort.

Cause
~~~~~

The abort comes from two things together.

First, the time step never followed the circuit. ngspice's truncation-error
test compares the charge error with chgtol, 1e-14 C by default, but no node
here holds that much charge (1 fF at 0.7 V is 7e-16 C). The test passes for
every step, so every step is the longest step the run allows, straight
through the edges. In the 2 ps run, 9943 of the first 10093 steps are
exactly 2 ps, and the others fall at the corners of the reference source.

Second, a Newton failure is never recovered. When a step lands in the fast
part of an edge at a kit flip-flop, Newton can fail, and ngspice retries with
an eighth of the step. BSIM-CMG comes through OSDI, which evaluates the
devices at the last iterate of the failed attempt, while ngspice's own
device models start a retry from a prediction off the last accepted point.
So every retry starts from the same wrong place and fails again. In every
abort above the step falls from its last value to 1.25e-23 s in eleven cuts,
below delmin (1e-22 s at a 10 ps maximum), and the run stops with "timestep
too small". This is why itl4, gear, rshunt and the bridge settings only moved
the abort.

A longer step makes a failure on an edge more likely, and a long run has
hundreds of edges, so 3 and 4 ps lasted some 200 to 300 ns and 10 ps did
not reach the first divider edge. The divider edge is the hardest case. The
edge source's two inverters switch late on a slow ramp, so even a working
error test sees that edge only once the step is already inside it.

Fix
~~~

The settling deck sets ``chgtol=1e-17`` and ``xtrtol=4``, and its longest
step is 10 ps. With that chgtol the error test sees every node, and the step
falls to 0.5 to 1 ps in the fast part of each edge and grows to 10 ps
between edges. The edge source also carries a guard node, a B-source that
swings a 14 ps sine into 10 fF only within 70 ps of each divider edge,
delayed by 30 ps. The error test follows that sine and holds the step near
2 ps from 40 ps before each divider edge to 100 ps after it. At xtrtol 7 the same guard allows 7 ps,
which is why the deck keeps 4. The guard is connected to nothing else. The
deck also saves only ref_d, div_clk and ctrl, since ngspice otherwise keeps
every node of every time point (about 1 GB at tt).

The fix is in the bench only. The other runs on transistors keep their 2 ps
step and ``xtrtol=7``.

Results
~~~~~~~

The whole loop bench ran once at each corner with this deck, one corner at a
time on a machine of 8 cores that other runs shared. The settling run took
63k, 59k and 68k time points at tt, ss and ff, against 163k at 2 ps, and ran
to its end at every corner. The 2 ps figures come from the old deck run on
the same machine, which gave CI's settling errors again.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 2 ps
     - tt, new
     - ss, 2 ps
     - ss, new
     - ff, 2 ps
     - ff, new
   * - settle_error_ps
     - 3.066
     - 3.104
     - 5.384
     - 5.359
     - 3.149
     - 3.202
   * - settle_mean_ps
     - 1.279
     - 1.284
     - -0.493
     - -0.432
     - 3.149
     - 3.202
   * - loop bench CPU minutes
     - 31.0 (CI)
     - 19.3
     - 30.4 (CI)
     - 17.5
     - 31.6 (CI)
     - 24.7

The settling error is the mean of the error's size over 64 cycles whose
errors spread by 3.3, 7.2 and 1.2 ps at tt, ss and ff, so it carries about
0.2, 0.6 and 0.15 ps of sampling noise, and settle_mean as much or more.
Every change above is inside that. In each of the last 64 cycles the two
runs' errors agree within 0.44, 0.22 and 0.33 ps (0.16, 0.09 and 0.11 ps
rms), and ctrl agrees within 0.04 mV over the whole run at every corner.
The first cycle's error differs by up to 1.4 ps, and the difference is gone
within a few cycles. The runs on transistors are unchanged, and their
figures (count error 0, correction sign +1, power and lock error) match CI.

On that machine the old settling run alone took 17.1, 20.9 and 23.8 CPU
minutes at tt, ss and ff. The loop bench now spends about half of its time
in the settling run and half in the block runs and the runs on transistors,
of which the ten-cycle run is the largest (5 to 6 minutes of wall time in
these runs).

Where the time goes now
-----------------------

Symptom
~~~~~~~

With the header filter in the vco, the loop bench took 27.0 to 30.5 CPU
minutes a corner in CI against its budget of 30. The bridges are not the
cause this time. Their delays are all set (adc_bridge 1 ps, d_cosim 20 ps,
dac_bridge ramps of 15 ps), so no 1 ns default is left in any deck, and the
abort analysis above still stands. We did not rerun its experiments.

Runs
~~~~

The settling run writes every time point of ref_d, div_clk and ctrl, so its
step profile can be read from its table. At ff (build/dev/loop_ff1, 10 ps
longest step) it took 68,124 points for 80 cycles, 851 a cycle:

.. list-table::
   :header-rows: 1

   * - part of the reference cycle
     - steps a cycle
     - step
   * - 0 to 400 ps after each reference edge (rising and falling)
     - about 500
     - 0.3 to 2 ps, set by chgtol at the DTC, detector, pump and switched
       capacitors, and by the guard at the divider edge
   * - the other 3.2 ns
     - about 340
     - 10 ps, the longest allowed

Only the quiet part gains from a longer step, so we raised the longest step
to 20 ps. The settling deck of that run, cut to 100 ns (25 cycles), ran to
its end with 672 points a cycle, 21% fewer, and its phase errors agreed with
the 10 ps run within 1.04 ps in the first cycles and 0.36 ps in the last
ten, ctrl within 0.006 mV. The whole run at ff (build/dev/loop_ff2) then
stopped with "timestep too small" at 77.19 ns, 19 ps into the rise of a
reference edge, with the step cut to 2.5e-23 s. That is the failure
described above, now met at a reference edge that a long step ran into.
The settling run keeps its 10 ps.

The pre-roll on transistors pins its step at the longest allowed (2 ps),
like the settling run before chgtol was set. Its deck from build/dev/loop_ff2
at 3 ps ran to its end in 97 CPU seconds with 33% fewer points, but its ring
period came out 0.03% longer (164.588 against 164.537 ps), which is the
integration error of 55 steps a ring period. The runs on transistors keep
2 ps.

Fix
~~~

The time was found outside the settling run, in runs whose length had been
set when the ring runs still started with a kick:

* The bias run settles for 40 reference periods instead of 62 and goes on
  16 periods at a time while ivco, vmid or ibias spread by 20 ppm or more
  over its last eight (20 ppm of ivco moves the ring by under 0.01%). At ff
  the spread after 40 periods was 0.05 ppm on the first cut and 6.9 ppm on
  the ring-path circuit. At ss on the ring-path circuit ivco slews for about
  30 periods and then creeps back, so the spread was 1250 ppm after 40
  periods, 94 ppm after 56 and 0.6 ppm after 72 (hand run of the bench's
  bias runs in build/dev/bias_ss, 2.4 CPU minutes). The 62 periods of the
  old bench were therefore not enough at ss on that circuit.
* The ring runs start vring at its running mean and hold where it settles
  (failure note on the ring runs with the filter's gate free), so the ring
  is within the scatter of its edges after 0.5 ns. They stop after 2.4 ns
  instead of 4 ns and run side by side, three at a time.

Results
~~~~~~~

The loop bench ran once at ff on the ring-path circuit (build/dev/loop_ff3,
schematic, bias run of 40 periods, which the check passed). Every row
was met with the figures of earlier runs: settle_error_ps 4.70 (4.65 on the
first cut, build/dev/loop_ff1), count error 0, correction sign +1 with a lead
charge of -0.237 fC against a spread of 0.006 fC, power 10.51 mW, a largest
phase error on transistors of 4.11 ps and step_error_pct 3.64.

Its own count was 41.5 CPU minutes, on a machine of 8 cores whose load
average stayed at 7 to 8 from the other workers' runs, so that count says
little about a quiet machine. The wall time of each run shows where the
changes act:

.. list-table::
   :header-rows: 1

   * - runs
     - loop_ff1 (s)
     - loop_ff3 (s)
   * - bias run
     - 157 (62 periods)
     - 91 (40 periods)
   * - ring runs (vring levels, band search, fit, snapshot)
     - 347 (4 ns each)
     - 246 (2.4 ns, snapshot 4 ns)
   * - settling run (10 ps)
     - 1118
     - 1496
   * - pre-roll and ten cycles on transistors
     - 91 and not run
     - 207 and 905

The block runs before the settling run fell by about 170 s of wall time, some
3 CPU minutes. On the CI run's 30.5 CPU minutes at ff that gives about 27.5,
which is still over the aim of 24. The settling run (about half of the
bench) and the ten cycles on transistors (about a quarter) are where the
rest must come from, and neither took a longer step here without an abort or
a loss of accuracy. The ten cycles at 3 ps, run from loop_ff3's own block
runs beside its 2 ps run, had used as much CPU time (7.2 against 7.1
minutes) when we stopped them, so the 3 ps step was not kept.

Steps above 10 ps in the settling run
-------------------------------------

Symptom
~~~~~~~

With its longest step raised from 10 to 20 ps, the settling run at ff stopped
with "timestep too small" at 77.19 ns, 19 ps into the 60 ps ramp of a
reference edge (build/dev/loop_ff2, in the section above).

Cause
~~~~~

This is the unrecovered Newton failure described above, met at a reference
edge instead of a divider edge. The reference source's corners are
breakpoints, and ngspice cuts the step to a tenth of the last one at each of
them, but then doubles it at every accepted point. The ramp itself is linear
and the reference buffer's input is an RC of 0.5 ps, so the error test
passes every step until the buffer switches halfway up the ramp, by which
time the step can be back at 8 to 16 ps. With 10 ps as the longest step this
never went wrong in any run. The same holds for the DTC, detector, pump and
the bias block's switches, which act within about 400 ps of each reference
edge, rising and falling. The bridges play no part in it. Their delays are
all set (adc_bridge 1 ps, d_cosim 20 ps, dac_bridge ramps of 15 ps), and we
did not rerun the bridge experiments.

Fix
~~~

A second guard node, like the divider's, swings a 28 ps sine into 10 fF in a
window from 200 ps before each reference edge to 500 ps after it, rising and
falling. It is tied to the reference's own time grid, not to the edge
source. The window's outer quarters are weak, so the window is wider than
the activity it covers. The settling run takes 100 ps as its longest step,
and the pump transfer run, which is short, keeps its 10 ps.

In the whole loop bench at ff with this deck (build/dev/loop2_ff), the
longest step from the start of each reference ramp to 400 ps after it was
5.8 ps, and 99% of the steps there were under 4.1 ps. Between the windows
the step reached 100 ps. The run went to its end at tt, ss and ff, and its
figures are in the note on the loop bench's CPU budget.
