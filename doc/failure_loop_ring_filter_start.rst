Loop bench ring runs with the header filter's gate free
=======================================================

The loop bench fits its edge source to the ring fed by the bias block. Until
this change each ring run held the header filter's gate (xvco.hold) at the
bias run's ivco with a voltage source, because the filter (80 kOhm with
30 pF in the first cut) settles over microseconds and a ring run lasts a few
nanoseconds. A source on an internal node is not allowed in a figure that is
called the ring's, so the gate is now free and starts where it settles. Four
problems came up on the way, and each is described below with its fix. All
runs are schematic, at ff, on the first cut of the vco (commit bd8bd52).

Where the gate settles
----------------------

With the bypass open, hold sits at ivco less the drop that the header's gate
leakage leaves across Rhold. The bench takes the bias run's mean ivco over
its last reference period and finds hold from an operating point of the
vco's header as drawn (model/bias.py's header copy, Nf's drain at 0.64 vdd,
ivco at that mean). At ff the mean ivco is 411.725 mV and hold 411.679 mV.
The ring runs start hold there with ``.ic`` and the timer at vdd, so the
bypass stays open and nothing holds the node during the run.

vring's first move kicks hold
-----------------------------

The ring runs used to start vring at 0.7 vdd, 19 to 109 mV above its running
mean. Through the gate-drain capacitance of Nf and the step legs, that first
move pulled hold down by about 3.0 uV for each mV within 0.2 ns (60 to
330 uV), and the filter keeps such an offset for microseconds. Started
0.2 mV higher, band 7 at vmid ran at 7.5067 GHz against 7.5188 GHz, so
0.2 mV on hold is 0.16% on the ring (hand runs in build/dev/hand_ff).

The bench now learns vring's running mean at both ends of the fit from two
short runs, records it in every later run, and starts each run's vring and
its high ring node at the level interpolated from those records at its
control voltage. A stepped ring takes the same curve shifted by what its own
runs showed. The runs are separate decks, three side by side, because each
has its own start.

The operating point of the ring deck
------------------------------------

The first-cut loop bench at ff failed on the ring deck of band 7 ("trouble
with node xdivider.qx", build/dev/loop_ff_base), and a ring deck with hold
started 0.2 mV higher failed the same way. With its clock low, the first
divider cell's qb and mb have no path to either rail, so Newton hung on
leakage. They now start at the levels that a low clock leaves them (qb and mb
high, qp, qe and mn low), and every ring deck since has found its operating
point without source stepping.

The snapshot run under uic
--------------------------

The ring-and-divider run that starts the runs on transistors begins under
``uic``. Its initial solution had vdd at 0 V, so Chold (to vdd) started hold
at 1.128 V, above vdd, which turned the ring's fixed current off. The
pre-roll then ran the ring at 324 ps against about 170 ps and the ten cycles
could not start (build/dev/loop_ff1). That run now sets vdd's initial level,
and the runs on transistors take hold from the settled level rather than from
the snapshot, since the uic start still kicks it.

The bias run's load
-------------------

A bias run loaded by the whole header copy instead of the diode alone failed
the bench's new settling check by 4.7% (build/dev/loop_ff2, first attempt).
In its operating point ivco rests high, the timer's copy of Nd gives almost
no current, so the bypass was closed and the 24 pF capacitor sat on ivco,
which then slewed from 649 to 436 mV over the 40 periods. The bias run is
loaded by the diode and its source resistor, if any, which is what the
settled header draws. The check compares ivco, vmid and ibias over the last
eight reference periods and fails the bench above 20 ppm.

Result
------

Loop bench at ff on the first cut, build/dev/loop_ff2, schematic. Drift is
the spread of hold's mean over the ring periods of the measured window, and
the share is that drift times q/kT, the most that Nf's current can move for
it. Offset is hold's mean in that window against its settled level.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - hold's largest drift over a measured window
     - 0.55 uV, at most 0.0027% of the ring
   * - hold's offset, fit runs
     - -27 to +12 uV
   * - hold's offset, band search at vmid
     - -20 to -31 uV
   * - hold's offset, band 0 stepped down (first run at that step)
     - -46 uV
   * - bias run's spread over its last eight periods
     - 0.05 ppm

The offsets of the fit runs were left by a line through vring's levels,
which bends with ctrl by about 10 mV. The bench now interpolates between the
levels it has seen. On the ring-path circuit at ff (build/dev/loop_ff3,
merged at commit ccc2e10, 100 pF filter) the largest offset over every
measured ring run fell to -13 uV and the largest drift to 0.14 uV, at most
0.0007% of the ring.
