Model bench over its CPU budget
===============================

The model bench may take 10 CPU minutes a corner, and we aim at 8 to leave
room for the benches still to come. In the CI run of main at 27c7473 it
took 18.7, 18.7 and 19.2 CPU minutes at tt, ss and ff by its own count,
with eight benches sharing the machine. The ngspice runs print their wall
time, and at tt they split as follows (CI run, wall seconds).

================================================  ========
Runs                                              Wall (s)
================================================  ========
ring sweep, 16 bands at four controls             406
ring probes, plain and stepped, and coupling      201
ring sweeps of the stepped end bands              39
bias block's clocked run and matching points      94
DTC mismatch seeds, 46 runs                       285
ring noise settle, kicks and .noise               17, 191, 44
pump DC deck                                      84
detector, coarse and fine                         39, 23
current sensitivity, two points                   42
bias .noise                                       5
================================================  ========

The edge model's cold start and eleven channel runs add about 60 s of
Python and Icarus.

Cause
-----

Most of the time goes to runs of model/ring.py, which this bench calls
but does not own. In the bench's own runs, four things cost more than
their readings need:

* Both stepped end bands were swept at every corner, although the logic
  counts a stepped band only after its search has kept that end band. In
  the CI run's cold starts the logic counted band 0 stepped down at tt and
  ff and band 15 stepped up at ss, and never the other one.
* The DTC seed runs stepped by 1 ps at most after 1 ns of settling.
* The ring noise estimate spaced its kicks three cycles apart, where the
  fit leaves out only 1.3 cycles after each kick.
* The .noise run and the pump's DC deck start every operating point from
  scratch. Newton fails there every time, and itl1=500 lets it spend 500
  iterations before gmin stepping finds the point.

Fix
---

Each change was run side by side with the old setting at the corner named,
and none moved a judged figure by more than a small share of its margin.

* A stepped end band is swept only when the search model of model/loop.py,
  run on the unstepped curves at v_low, keeps a band within one of it on
  some channel. The rule picks band 0 down at tt and ff and band 15 up at
  ss, the same as the logic's choices in the CI run. A search that reaches
  a stepped band without a curve stops the edge model with an error, so a
  wrong pick cannot pass.
* The DTC seed runs step by 2 ps and settle for 0.5 ns. Seed 2's
  fundamental moved from 0.260 to 0.258 ps at tt and from 0.481 to 0.489 ps
  at ff, and its delays over code 0 by 0.14 ps at most, at half the CPU
  time (schematic, runs by hand on the CI run's netlists).
* The kicks are two cycles apart. At tt L(1 MHz) moved from -94.890 to
  -94.897 dBc/Hz, FoM_osc from -161.195 to -161.202 dB and gamma_dc from
  0.635 to 0.629 (estimate), and the kick run is about 30% shorter.
* The noise deck and the bench's copy of the pump's DC deck set noopiter.
  The ff noise deck took 27.4 CPU seconds against 43.7, every density
  within 1 ppm, and the tt pump deck 34.8 against 42.9, every current
  within 2 pA.

The fix comes to these runs (``signoff sim signoff/portem.toml model``,
CPU minutes from the bench's own line; "other ngspice" is the number of
other workers' ngspice runs sampled while it ran).

.. list-table:: Model bench after the fix
   :header-rows: 1

   * - corner
     - run
     - CPU minutes
     - other ngspice
     - figures against the CI run
   * - tt
     - build/dev/model2_tt
     - 9.10
     - 1 to 5
     - spur -54.40 dBc (-53.64), LMS error 0.176% (0.152%), FoM_osc
       -161.20 dB (-161.19), the rest unchanged
   * - ss
     - build/dev/model2_ss
     - 9.16
     - 1 to 5
     - jitter 1.131 ps (1.132), spur -49.40 dBc (-49.87), LMS error
       0.166% (0.115%), FoM_osc -163.39 dB (-163.33), the rest unchanged
   * - ff
     - build/dev/model2_ff
     - 9.16
     - 1 to 5
     - spur -50.25 dBc (-50.87), LMS error 0.626% (0.618%), FoM_osc
       -158.33 dB (-158.32), the rest unchanged

The CI run's figures are in parentheses. Every channel kept the band, step
and icp that it had in the CI run, and the bandwidths, phase margins,
products and lock times are the same to the printed digit. The bench is now
under its budget of 10 but not under 8 at any corner. Of what is left,
model/ring.py's runs take 275 to 291 s a corner and the edge model 38 to
58 s.

The count depends on the machine's load. The same four main ring runs took
91 to 112 s each in the CI run and 30 to 36 s each in the tt run above.

Looked at and left
------------------

* Bands in a Gray code from band 15. Every step then turns over one bit,
  which cuts the main ring runs by a fifth, and the probe starts on the
  shortest cycle. But a one-bit step can be a jump of eight bands (11 to
  3), and model/ring.py gives each flipped bit two cycles to settle. At tt
  kf of band 3 came out 2.7% off and band 9's 0.4% off, and the main runs
  took 44 to 58 s each (the load was not recorded), so the sweep keeps
  bands 0 to 15 in turn.
* Sweeping only the bands that the searches visit. The cold starts of the
  CI run visited bands 0 to 12 at tt, 4 to 15 at ss and 0 to 6 and 8 at
  ff. The bench cannot know them before it has the curves, and the edge
  model needs a curve for all 16 bands.
* The pump's DC deck as one nested sweep over a code source (89 s by hand
  at tt) or with .nodeset from a first operating point (59 s). Both took
  longer than the 48 sweeps.
* Shorter DTC settling. With 0.25 ns the runs took half the time again,
  but seed 2's fundamental rose to 0.319 ps at tt and 0.514 ps at ff, so
  the runs keep 0.5 ns.
* Fewer kicks. With 14 kicks into n1 in place of 20, L(1 MHz) moved by
  0.15 dB at tt and the kick run took no less time in that spell, so the
  20 kicks stay.
* KLU for the pump's DC deck. By hand at tt it took 164 s and stopped
  before code 12.
* noopiter in model/ring.py's decks. By hand, the CI run's ring_0_probe at
  tt took 4.2 CPU seconds against 5.3 with the same waves, which would save
  about 13 s over the eleven probes of a corner. That file is not the
  model bench's, so the change is left to its owner.
* Fewer DTC codes. A stage's codes exceed the sum of its bits by up to
  2.5 ps, and at ff the bits alone give a fundamental of 0.20 ps against
  0.49 ps from the whole tables, so every stage code stays.

The pump transfer and the DTC ring
----------------------------------

This round adds three kinds of ngspice run to every corner: the DTC closed
into its ring at codes 0 and 255 on the worst seed's netlist, a start for
the pump's bias state, and the pump transfer run of model/pump_transfer.py.
At ff they took 7 and 9 s, 12 s and 41 s of wall time (build/dev/m16b_ff).

The pump's start is the one change we could size. The loop bench settles
the reference buffer, bias block and pump for 40 to 56 reference periods
from an operating point (94 s at tt in the CI run of bb3afff). We start
instead from the bias block's clocked state that model/ring.py's
calibration has already run, and go on for 8 periods with the trim's icp
code. Beside a start of 24 periods at ss, the pump gain moved by 0.02% and
the offset, delay and reset pulse by 0.02 ps at most, for 14 s of wall time
against 40 s (build/dev/m16_pt_ss, schematic). The model document gives
both against the loop bench.

The ring runs and the transfer run keep the step and length of their own
files (model/dtc_ring.py and model/pump_transfer.py, which this bench does
not own), and no shorter setting was run side by side with them.

.. list-table:: Model bench with the pump transfer and the DTC ring (``signoff sim signoff/portem.toml model``)
   :header-rows: 1

   * - corner
     - run
     - CPU minutes
     - ngspice wall and edge model CPU, s
   * - ss
     - build/dev/m16_ss (no pump transfer)
     - 10.87
     - 423 and 187
   * - ss
     - build/dev/m16b_ss
     - 11.83
     - 464 and 207
   * - ff
     - build/dev/m16b_ff
     - 13.26
     - 508 and 271
   * - tt
     - build/dev/m16b_tt (without 28 + 2^-5)
     - 11.16
     - 446 and 173

The ss and ff runs had 28 + 2^-5 in the channel set (31 to 44 CPU s each), and
two to four other ngspice runs of other workers beside them. The bench is
over its budget of 10 in all of them, and over the 9 that the model-row
fault needs. The channel at 2^-5 has since been left out again, which
saves about half a minute, and that is not enough. Last round's channel
set was put near 8.3 to 8.8 in CI, and the new runs add about 70 s of
ngspice, so the bench would land near 9.5 to 10 there, which a CI run must
confirm. What is left to cut lies in the ring
sweep, the kicks and the DTC seeds, which need side-by-side runs that this
round did not have time for.
