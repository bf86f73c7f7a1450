DTC bench started from an unsettled state
=========================================

The dtc bench measures the delay from in to out at 28 codes, one ngspice run
a code. Each run used to start with uic from the rest level of every named
node (in low, every stage node high, the units in use high, the unused ones
at vss and the detector reset) and gave the circuit 0.4 ns to settle before in
rose.

Cause
-----

With uic, every node that the .ic line does not name starts at 0 V. That
includes the internal drain node of every transistor, which an .ic line
cannot reach (ngspice ignores it with a warning). In the first time step
these nodes take their charge from the stage nodes they hang on. At ss and
code 192 this pulled x3 from 0.665 V down to 0.49 V. The 4-fin reset device
on x3 has the whole 2 ns low half of the reference period for this job in
the loop, and at 0.39 ns it still left x3 at 0.659 V against 0.665 V at the
operating point. Stage 3 then started its fall from a lower level and out
rose early. The error depends on the code and is largest at ss, where the
reset is slowest:

======  ==========  ==========  ==========
code    uic start   settled     difference
======  ==========  ==========  ==========
128     512.214 ps  513.258 ps  1.044 ps
192     658.276 ps  663.211 ps  4.935 ps
255     809.876 ps  811.706 ps  1.830 ps
======  ==========  ==========  ==========

At tt the largest difference was 0.335 ps (code 192) and at ff 0.009 ps.
At ss the early edge at code 192 made the step from 191 to 192 come out at
-1.31 LSB, so the bench reported ``monotonic = 0`` and a DNL of 2.31 LSB.
The early first edge at code 255 also made up the whole of
``second_edge_shift_ps = 1.828``, because the second edge, 4 ns later,
started from a settled state. Both doubts were raised in the notes on the
DTC reset and on the stage ratios.

A plain operating point does not help. On the dtc with its detector load,
Newton and gmin stepping fail, source stepping needs about 3000 iterations at
tt and ss and fails at ff, and the detector's latch can come up with up
asserted, because its keeper holds either state.

Fix
---

Each run now starts with ngspice's transient operating point
(``optran 0 0 0 5p 1.5n 0``). It runs 1.5 ns from the rest levels in steps of
at most 5 ps, with Newton, gmin and source stepping off, and the transient
starts from where it ends. At ss and code 192 this gives 663.211 ps, and a
start from the operating point found by source stepping gave 663.214 ps.
The step must stay small. Steps of 15 ps ended in NaN and "Transient op
failed, timestep too small" at ff for code 255, and 20 ps did the same at tt
for code 0 and at ff for every code with stage 3 in use. Steps of 5 ps
passed at all 28 codes at tt, ss and ff (hand runs in build/dev/dtc_work).

Results
-------

dtc bench, schematic, ``signoff sim signoff/portem.toml dtc --corner X``,
before and after the change:

======  =========  ==================  ============  ====================  ============
corner  monotonic  step 191 to 192     dnl (LSB)     second_edge_shift_ps  range_ps
======  =========  ==================  ============  ====================  ============
tt      1, 1       0.240, 0.451 LSB    0.948, 0.946  0.096, 0.004          394.7, 394.8
ss      0, 1       -1.306, 0.641 LSB   2.306, 0.636  1.828, 0.001          599.1, 600.9
ff      0, 0       -0.016, -0.007 LSB  1.016, 1.007  0.001, 0.004          258.7, 258.7
======  =========  ==================  ============  ====================  ============

The DTC is monotonic at ss. At ff the carry from 191 to 192 is still a step
back of 0.0065 LSB (6.6 fs), so the bench still reports ``monotonic = 0`` there.
The ss rows in the notes on the stage ratios and on the reset were measured
with the uic start.
