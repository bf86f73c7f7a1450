DTC bench time spent on code 255
================================

The DTC bench runs each of its 28 codes from a settled state until out is
high, at a longest step of 0.5 ps. Code 255 also gave the power and the
shift of the second edge, so its run went on over a whole reference period
(4 ns) to the second edge. That one run took 140 s of the bench's 444 s in
the CI run of commit 27c7473 at tt, against 12 to 25 s for every other code.
Nothing in the DTC makes it slow. It simply has eight times the simulated
time of a code run at the same step, and most of that period is flat.

Code 255 now runs twice. The first run is the same as every other code's,
and its delay and slew go into the sweep. The second covers the whole
period at a longest step of 2 ps and gives the power and the second edge's
shift, which it now takes between its own two edges, so both edges carry the
same step. The table compares the second run at three steps, each a hand run
of the CI deck of code 255 at tt.

.. list-table::
   :header-rows: 1

   * - longest step
     - CPU time
     - first edge
     - second edge's shift
     - power
   * - 0.5 ps (before)
     - about 55 s (9240 time points, estimate)
     - 543.009 ps
     - 0.004 ps
     - 8.494 uW
   * - 1 ps
     - 28 s
     - 543.050 ps
     - 0.004 ps
     - 8.495 uW
   * - 2 ps (now)
     - 13 s
     - 543.256 ps
     - 0.001 ps
     - 8.496 uW

The bench runs gave every sweep figure (delay0, range, lsb, DNL, INL, bit
weights, slew) unchanged to the last printed digit at tt, ss and ff. Power
moved by 0.01 uW at most (8.49 to 8.50 uW at tt, 8.87 uW at ss, 8.52 to 8.53
uW at ff), and the shift stayed under 0.005 ps. No row reads either of them.

.. list-table:: DTC bench, ``signoff sim signoff/portem.toml dtc --corner CORNER --out build/dev/ring2_dtc_CORNER`` (schematic)
   :header-rows: 1

   * - corner
     - cpu_minutes
     - load on the machine
   * - tt
     - 3.8
     - 12 ngspice runs, load average 9, during the run
   * - ss
     - 2.9
     - not recorded
   * - ff
     - 1.9
     - not recorded

Run side by side at tt with at most two other ngspice runs on the machine,
the bench of commit 27c7473 (``build/dev/ring2_base_dtc_tt``) spent 137 s in
its ngspice runs, 38 s of them on code 255, and the new one
(``build/dev/ring2_dtc_tt2``) 119 s, 18 s of them on the two runs of code
255 (2.0 CPU minutes).

The bench now prints its own ``cpu_minutes``. Most of what is left is the 28
runs at 0.5 ps, about 1.9 s of settling and setup each and 5.7 ms a time
point, which the linearity figures need.
