Loop bench over its CPU budget: the bias block settled three times
===================================================================

The loop bench may take 30 CPU minutes a corner. With the loop-gain trim it
took 31.0, 29.6 and 33.0 CPU minutes at tt, ss and ff on a loaded machine.
Each ngspice run is single-threaded and prints its wall time, so the split
below is the wall time of each run (ss, same run). The settling run overlaps
the pre-roll, the ten cycles on transistors and the run after them.

==============================================  ========  =====================================
Run                                             Wall (s)  What it gives
==============================================  ========  =====================================
bias block, 62 periods at icp 8                 209       state for the ring runs
ring at vmid, four bands (binary search)        94        band
ring fit, five control voltages                 102       tuning cubic, preset ctrl
ring and divider at vmid                        34        ring's state for the ten cycles
bias block, 62 periods at the trimmed icp       108       state for every later run
DTC at codes 0 and 255 (side by side)           12, 17    delay and LSB, DTC state
pre-roll, one segment                           96        ring period, divider phase
bias block again, at the ten cycles' phase      124       bias state at that phase
ten cycles on transistors                       443       count, correction, power, lock
settling run                                    768       settling error, model agreement
==============================================  ========  =====================================

The bias block ran three times for 62 reference periods, 441 s of the
2008 s. Two of these runs were not needed:

* The icp code moves only the pump's share of the bias block (the scaling
  legs and the pump reference), which settles within nanoseconds, while the
  switched-capacitor ring loop that needs the 62 periods does not see it.
* The run at the ten cycles' reference phase is the same deck as the run at
  the trimmed code, with another stop time, so its state lies on that run's
  own waves.

Fix
---

The first bias run is unchanged. At a new icp code the bench goes on from
its state for 8 more periods. The ten cycles take their bias state from the
last run's waves at the phase of their first reference edge (0.3 to 4.3 ns),
and one reference period earlier where that time falls after the run's end,
since the settled bias block repeats every reference period. Against a
fresh 62-period run at icp 12 (ss), the 8-period run on from icp 8 ends
within 0.004 mV on every node of the reference buffer, bias block and pump,
and it took 0.28 CPU minutes against about 1.8.

A first version ran each bias run 0.9 ns longer and read the settled state
between time points. The state moved by under 0.1 uV, and yet the ring deck
of band 7 at ff lost its operating point ("trouble with node xdivider.qx")
where the same deck had found it before. The runs therefore stop where they
did, and the ring decks are again the same as before, character for
character. Note that this operating point hangs on a hair, and any change of
the bias block may meet it again.

Looked at and left
------------------

* Ring runs. The bias-fed ring started from its kick is still 0.1 to 0.6%
  off its period between 1 and 2 ns, and within 0.06% only after 2 ns, so
  the ring runs keep their 4 ns and the second half that they measure.
* Settling run. Stopping after 80 rather than 81 reference edges saved one
  cycle (1.2%), but the last 64 cycles then took in cycle 16, still in the
  step, and settle_error_ps rose from 4.33 to 4.68 ps at ss. The run keeps
  its 81 edges.
* Pre-roll and ten cycles. The pre-roll's drift test and the planted lead
  need their lengths, and a shorter pre-roll would leave the ring's period
  less settled when the ten cycles start.

The pump transfer run that the model now takes its pump from costs about
1.1 CPU minutes and runs beside the settling run.

Longer steps between the reference's edges
==========================================

Symptom
-------

The last CI run of main took 41.4, 39.3 and 43.1 CPU minutes at tt, ss and ff
while eight benches shared the machine, against 30 allowed and an aim of 22.
At tt the settling run took 1421 s of wall time, the ten cycles on
transistors 913 s, the pre-roll 186 s, and the bias, ring and DTC runs about
600 s together.

Where the settling run's points go
----------------------------------

The settling run writes every time point, so CI's tables give its step
profile. Most points fall within 500 ps of a reference edge, rising or
falling, where chgtol holds the step at 0.3 to 2 ps. Between those windows
the step sat at its 10 ps limit.

=======  ===============  ========================  =====================
Corner   Points a cycle   Within 500 ps of an edge  Rest of the cycle
=======  ===============  ========================  =====================
tt       795              510                       285
ss       741              444                       296
ff       852              568                       284
=======  ===============  ========================  =====================

Only the ring and divider may be behavioural in this run, so the reference
buffer, DTC (166 devices), detector, pump, filter and bias block (117
devices) stay on transistors. The six kit inverters that restore the logic's
band and step outputs are bench parts, and the behavioural ring does not read
them.

Changes and runs
----------------

Each change below was first tried on CI's settling deck of that corner by
hand (full length, 80 cycles, in build/hand), and its phase errors were
compared cycle by cycle with CI's own table of the same deck.

* Longest step of 100 ps, with a guard on the reference's edges (note on the
  loop's transistor runs, "Steps above 10 ps in the settling run"). The
  settling deck also drops the six restoring inverters on band and step,
  which nothing reads when the ring is behavioural. The hand runs below used
  a first guard window, 40 ps before to 400 ps after each reference edge, and
  the runs at ff went side by side, so their CPU times compare.

  ======  =======  ========  ========  ==========  ========  ==============  =============  ===========
  Corner  Longest  Accepted  Rejected  Iterations  CPU (s)   settle_error    Largest gap,   ctrl gap
          step     points    points                          (ps, CI / new)  last 64 (ps)   (mV)
  ======  =======  ========  ========  ==========  ========  ==============  =============  ===========
  ff      40 ps    56477     21759     245467      894       4.700 / 4.678   0.22           0.005
  ff      100 ps   52642     21789     235964      806       4.700 / 4.725   0.30           0.004
  ss      100 ps   45135     16557     190654      655       4.503 / 4.499   0.38           0.008
  ======  =======  ========  ========  ==========  ========  ==============  =============  ===========

  About 270 points a cycle are rejected at 40 and 100 ps, against 220 at
  10 ps, and the saved points all lie in the quiet part, so the run's CPU time falls by much less
  than its accepted points. The wider guard window of the final deck (200 ps
  before to 500 ps after each edge) adds some 4000 points back. CI's ff deck
  and the final ff deck, run side by side by hand on the same machine, gave:

  ==============  =========  =========
  ff settling     CI deck    final deck
  ==============  =========  =========
  accepted        68146      56677
  rejected        17795      22960
  iterations      261607     251875
  CPU (s)         591        549
  ==============  =========  =========

  So the settling run saves 7% of its CPU time. The rerun of CI's deck gave
  CI's table again exactly, so the comparisons with CI's tables above hold.

* A first bias run at 10 ps instead of 5 ps, always followed by 16 periods at
  5 ps for the settled test. At tt the state after the 5 ps periods lay
  within 4 uV of CI's on every node (ivco within 0.4 uV), and the two runs
  took 55 and 38 s of wall time (CI's 5 ps runs, on a busier machine, 155
  and 68 s). At ff the 10 ps run stopped
  at the first reference edge (1.215 ns, "timestep too small", node ref_in),
  as a 20 ps run had at tt, so the bias runs keep 5 ps.

* The ten cycles started one reference cycle earlier, taking the pre-roll's
  last divider edge as the first one, which would save 3.9 of the run's
  48.4 ns. At tt the run (build/dev/loop2_tt) left lock (largest error 112.9 ps, correction sign
  -1). The reference takes a new phase when the ten cycles start, and the
  DTC gave a stray ref_d edge 0.09 ns after the start, which the detector
  paired with the next divider edge at 3.61 ns. In the plan as it was,
  preset still holds ctrl until that edge. Released at 2.05 ns, it let the
  pump move ctrl by 6.6 mV before the first counted cycle. The plan was
  left as it was.

* CI's pre-roll table shows the ring's period still moving by 0.03% at
  ff between the segment's middle and its end (167.52 against 167.57 ps), so
  a 4 ns pre-roll would set the ten cycles' fraction from a period that far
  off. It keeps its 8 ns.

Results
-------

The whole bench ran once at each corner with the final deck, one corner at a
time, on a machine whose load average stayed at 1 to 3.5 from other
workers' runs (build/dev/loop2_ff, loop2_ss and loop2_tt2). Every row was
met. The runs on transistors are unchanged and gave CI's figures exactly.

=========================  ==============  ==============  ==============
figure                     tt (CI / new)   ss (CI / new)   ff (CI / new)
=========================  ==============  ==============  ==============
settle_error_ps            3.457 / 3.466   4.503 / 4.483   4.700 / 4.712
settle_mean_ps             2.155 / 2.124   4.372 / 4.312   2.927 / 2.919
step_error_pct             5.33 / 4.87     4.38 / 5.01     3.64 / 3.48
largest gap, last 64 (ps)  0.48            0.44            0.30
lock_error_transistors_ps  4.17 / 4.17     4.22 / 4.22     4.11 / 4.11
count_error                0 / 0           0 / 0           0 / 0
correction_sign            1 / 1           1 / 1           1 / 1
power_mw                   9.353 / 9.353   7.771 / 7.771   10.505 / 10.505
cpu_minutes                41.4 / 18.8     39.3 / 17.2     43.1 / 18.8
=========================  ==============  ==============  ==============

The CPU minutes of the new runs are low mostly because the machine was
quiet. The runs that did not change (ring, DTC, pre-roll, ten cycles) took
about a third of their CI wall time. Scaled by the settling run's measured
7% (it is about 45% of the bench), the bench would still take about 38 to 42
CPU minutes a corner under CI's load (estimate), well over the 30 allowed.
The settling run's time lies in the points within 500 ps of each reference
edge, where chgtol sets a step of 0.3 to 2 ps, and the ten cycles (about 30%
of the bench) take a fixed 2 ps step with the whole IP on transistors.
We found no further cut that kept the figures. The shorter lead-in lost
lock, and a shorter pre-roll would start the ten cycles from a less settled
period.

Room for the monitor bench
==========================

Symptom
-------

The whole signoff run must leave room for the monitor bench (15 CPU minutes
at tt), the pem bench and the flow bench within its 180 minutes. In the CI
run of bb3afff the loop bench took 18.5, 17.6 and 19.6 CPU minutes at tt, ss
and ff (its folder's logs), against an aim of 15 a corner. The settling run
and the ten cycles on transistors are about three quarters of it.

Where the time goes
-------------------

We reran CI's own decks of that run by hand at ff (build/hand/loop_ff, on
this machine with other workers' runs beside them, load average 4 to 5).
ngspice's ``rusage`` gives the counts below.

======================================  =========  ========  ==========  =======
run (ff, CI deck)                       accepted   rejected  iterations  CPU (s)
======================================  =========  ========  ==========  =======
settling run, chgtol 1e-17              56781      23067     251933      659
ten cycles on transistors, 2 ps         24268      4         87362       330
======================================  =========  ========  ==========  =======

The settling run's rerun wrote CI's table again exactly. In both runs about
85% of the CPU time is the devices' load, so the cost follows the Newton
iterations. The ten cycles sit at their 2 ps limit all along (3.6 iterations
a point), and the settling run spends 640 of its 701 points a cycle within
400 ps of a reference edge, rising or falling, at steps of 1 to 2 ps.

Changes
-------

* The settling run takes chgtol 3e-17 C instead of 1e-17 C. Run by hand at ff
  within minutes of CI's deck (which gave CI's table again exactly), it took
  47739 accepted points, 17910 rejected, 212140 iterations and 500 s of CPU,
  24% less than the old deck. Its phase errors moved by at most 0.195 ps in
  any cycle (0.094 ps rms over the last 64) and ctrl by at most 0.022 mV. At
  1e-16 C the same deck stopped at 63.4 ns with "timestep too small", so we
  stayed well below that. The pump transfer run keeps 1e-17 C. Both decks
  below differ in chgtol alone.

  ================  ==============  ==============
  figure (ff)       chgtol 1e-17    chgtol 3e-17
  ================  ==============  ==============
  initial_error_ps  70.61           70.55
  settle_error_ps   4.702           4.735
  settle_mean_ps    2.940           2.992
  settle_spread_ps  4.796           4.834
  settle_drift_ps   6.314           6.338
  ================  ==============  ==============

  At ss, the corner with the largest settling error, CI's deck side by side
  with the same deck at 3e-17 C took 501.6 and 480.6 s of CPU, 4% less
  (42247 accepted points against 46454, 179791 iterations against 194345).
  The phase errors moved by at most 0.32 ps in any cycle (0.093 ps rms over
  the last 64), ctrl by at most 0.019 mV, settle_error_ps from 4.261 to 4.251
  and settle_mean_ps from 4.105 to 4.067.

* The measured ring runs (vring levels, band search, fit) take 2 ps instead
  of 1 ps. That is still 50 steps a period at the fastest of them (10.04 GHz,
  band 7 at ctrl 0.21 V at ff). Against CI's 1 ps tables at ff, every one of
  the twelve read its ring 0.008% to 0.047% slower, the fit's preset moved
  from 0.32170 to 0.32165 V and its slope by 0.02%, and the band stayed 0.
  One run took 4.5 s of CPU against 8.2 s. The fit is the settling run's own
  ring, so the offset does not reach the settling error. The run that starts
  the ring and divider for the runs on transistors keeps 1 ps.

* Two ring runs go side by side instead of three. This changes wall time
  only.

Looked at and left
------------------

* ``.save`` of the ten cycles' probes. The run then held 37 MB instead of
  694 MB, but took 330.5 s of CPU against 329.7 s.
* A longer step in the ten cycles or the pre-roll. The ring switches all the
  time there, and the earlier runs in this note and in the note on the
  loop's transistor runs found no step above 2 ps that kept the ring's period.
* The bias run with the settling run's step control (chgtol 1e-17 C, trtol 4,
  the reference guard and a longest step of 100 ps) instead of a fixed 5 ps.
  CI's deck at ff took 55.1 s of CPU against 55.6 s, since the edges hold
  the step at a few picoseconds for most of each reference period. With the
  guard, a 20 ps limit and the default chgtol it stopped at 41.2 ns at a
  reference edge ("timestep too small", node ref_in).
* A shorter lead-in to the ten cycles. The pre-roll and the lead-in together
  run until the first divider edge after the pre-roll's length, so moving
  the pre-roll's stop only moves time from one run to the other.

Results
-------

The bench ran once at each corner with both changes, one corner at a time
(build/dev/p15_loop_tt, p15_loop_ss and p15_loop_ff, schematic). Every row
was met. The runs on transistors and the pre-roll gave CI's figures exactly,
since the band, the trim and the DTC did not move.

=========================  ===============  ===============  ===============
figure                     tt (CI / new)    ss (CI / new)    ff (CI / new)
=========================  ===============  ===============  ===============
initial_error_ps           72.54 / 72.24    76.33 / 76.62    70.61 / 70.52
settle_error_ps            3.580 / 3.604    4.261 / 4.264    4.702 / 4.720
settle_mean_ps             2.194 / 2.134    4.105 / 4.087    2.940 / 2.986
settle_spread_ps           3.984 / 4.069    4.288 / 4.358    4.796 / 4.825
settle_drift_ps            2.728 / 2.614    0.463 / 0.416    6.314 / 6.361
step_error_pct             4.33 / 4.79      6.04 / 6.17      3.35 / 3.21
preset_ctrl_v              0.3016 / 0.3015  0.2768 / 0.2765  0.3217 / 0.3217
pump_offset_ps             10.442 / 10.447  11.779 / 11.798  11.511 / 11.517
lock_error_transistors_ps  4.01 / 4.01      4.43 / 4.43      4.17 / 4.17
count_error                0 / 0            0 / 0            0 / 0
correction_sign            1 / 1            1 / 1            1 / 1
power_mw                   9.356 / 9.356    7.774 / 7.774    10.509 / 10.509
cpu_minutes                18.5 / 21.7      17.6 / 21.0      19.6 / 21.0
=========================  ===============  ===============  ===============

The settling error moved by at most 0.024 ps against a margin of about 15 ps,
and step_error_pct by at most 0.46 against a margin of about 14. The pump
transfer run's figures move a little because it starts ctrl at the preset.

The CPU minutes of these runs are higher than CI's, and yet the runs did
less work. This machine ran every deck more slowly per CPU second than CI
did. The ten cycles on transistors, the same deck with the same table, took
330 s of CPU by hand and 403 to 415 s of wall time in these runs (CPU time
about equal to wall time), while CI gave about 0.76 CPU seconds per wall
second over the whole bench. So only runs side by side compare. By those,
the settling run saves 24% of its CPU at ff but only 4% at ss, and each
measured ring run 45%. That is about 3.4 CPU minutes at ff and 1.1 at ss.
Taken off CI's figures, the bench would take about 16.2 minutes at ff and
16.5 at ss in CI, and somewhere near 17 at tt (estimates), so it stays above
the aim of 15 at every corner, though well inside its budget of 30.

The calibration ring's share
============================

Symptom
-------

With the calibration ring in the IP the runs on transistors took about a
tenth longer at tt (pre-roll 122 s against 109 s, ten cycles 518 s against
425 s, run ``build/dev/c15_loop_tg`` against the last CI run). Now that the
ring also sits in the settling run, the pump transfer run and the DTC runs,
the loop bench at tt took 28.0 CPU minutes (run ``build/dev/c16_loop_tt``,
schematic) against CI's 18.5, close to its budget of 30.

Cause
-----

While cal is low the ring's chain, latch and divider do not switch, so we
first looked at the time step. It is not the step. Each run with the ring
wrote the same number of time points as CI's (pre-roll 4056, ten cycles
24411 against 24412, pump transfer 4135 against 4121), and the settling run
wrote fewer (44033 against 50880). The cost is in each time point.

To separate that from the load on the machine, the ten cycles' deck of the
CI run and of ``c16_loop_tt`` were cut to their first 16 ns and run one after
the other by hand on the same machine (``/tmp/c16_exp``, single-threaded).
Both wrote 8081 or 8082 points. Without the ring the run took 124.0 s of
CPU, and with it 148.1 s, 19% more. The ring brings 150 devices into a deck
of 717 (the IP's 679 and 19 kit inverters), 21% more, so the time follows the
device count.
Every BSIM-CMG device is evaluated at every Newton iteration whether its
nodes move or not, and we found no ngspice option that skips a quiet OSDI
device.

What was changed
----------------

The ring's nodes now start at rest in every run, held while ngspice finds
the operating point and taken from the DTC run for the runs on transistors.
In ``c15_loop_tg`` 111 of its nodes came from the operating point. The
pre-roll took 107 s against c15's 122 s and CI's 109 s, but the machine's
load moved these wall times by as much, so we do not count it as a saving.

Considered and not run
----------------------

* A bench copy of the ring without its static chain and divider. signoff
  drops a deck's own copy of a listed cell, and a ring of another name
  would no longer be the IP.
* A shunt conductance on every node (``rshunt``) or a larger gmin. Both
  change every block's currents, and neither removes a device evaluation.

Results
-------

The loop bench with the ring in every deck, against the last CI run
(runs ``build/dev/c16_loop_tt`` and ``c16_loop_ff2``, schematic, wall seconds
of each run and the bench's CPU minutes). The machine was shared with other
runs throughout.

=========================  ==============  ==============
run                        tt (CI / new)   ff (CI / new)
=========================  ==============  ==============
pre-roll                   109 / 107       81 / 93
ten cycles on transistors  425 / 520       454 / 495
pump transfer              34 / 93         37 / 68
settling run               619 / 749       695 / 739
cpu_minutes                18.5 / 28.0     19.6 / 27.0
=========================  ==============  ==============

Both corners stay within the budget of 30, but with less room than before.
By the hand pair above the ring adds about a fifth to each run on
transistors. We could not separate the rest of the rise, the pump transfer
run's in particular, from the machine's load with these runs.
