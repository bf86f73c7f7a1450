Ring bench over its CPU share
=============================

Every ring run is fed by the bias block, and each control voltage or end
case gets a probe from rest and a main run from the probe's state (failure
note on ring runs that kick the header filter). In the CI run of commit
27c7473 the ring bench took 11.0, 8.9 and 8.0 CPU minutes at tt, ss and ff,
against a goal of 7 that leaves room in the 180 minutes of the whole run. At
tt the time went into the four main sweeps (81 to 91 s each), the 20 probes
(10 to 35 s each, most of them for the offset and seed cases), and the bias
block's clocked settle (93 s). The model and divider benches run the same
code, so any saving there counts three times.

What changed
------------

The probe takes a longest step of 4 ps instead of 2 ps. It only sizes the
main run's windows and hands its node voltages on, and the main run settles
again before it reads. The probe of seed 1's band 0 stepped down at tt took
5.0 s of CPU against 6.4 s at 2 ps (hand runs of the CI deck).

The main runs take a longest step of 3 ps instead of 2 ps. A ring reads
slightly slow under a coarse step, so this lowers every band a little. The
sweep at ctrl 0.25 V (the CI deck ``ring_0``, hand runs) gave the following.

.. list-table::
   :header-rows: 1

   * - corner
     - CPU at 2 ps
     - CPU at 3 ps
     - bands at 3 ps against 2 ps
   * - tt
     - 48.5 s
     - 36.5 s
     - 0.03 to 0.09% lower
   * - ff
     - 21.4 s
     - 19.0 s
     - 0.02 to 0.16% lower, the top bands most

The ring bench's own figures moved as below (``signoff sim
signoff/portem.toml ring --corner CORNER --out build/dev/ring2_ring_CORNER``,
and ``ring2_ring_tt3`` at tt, against the CI run, schematic). The coarser step
reads low, so it eases the rows with an upper limit (fmin) by up to 0.03%
and takes up to 0.15% off the rows with a lower limit (fmax). Every change
is a small fraction of its margin, and the drift check stays well under its
limit of 100 ppm.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt before
     - tt now
     - ss before
     - ss now
     - ff before
     - ff now
   * - fmin_ghz
     - at most 4.5
     - 3.0420
     - 3.0416
     - 3.2829
     - 3.2823
     - 3.3890
     - 3.3884
   * - fmax_ghz
     - at least 7.25
     - 10.4974
     - 10.4902
     - 7.8941
     - 7.8869
     - 13.4601
     - 13.4421
   * - band_overlap_pct
     - at least 3
     - 19.124
     - 19.099
     - 5.529
     - 5.529
     - 41.459
     - 41.377
   * - fmin_offset_ghz
     - at most 4.5
     - 3.5065
     - 3.5063
     - 2.8517
     - 2.8515
     - 4.1434
     - 4.1422
   * - fmax_offset_ghz
     - at least 7
     - 9.5562
     - 9.5491
     - 7.5846
     - 7.5796
     - 12.0961
     - 12.0830
   * - start_drift_ppm
     - at most 100
     - 63.5
     - 48.6
     - 33.2
     - 28.3
     - 59.8
     - 42.7

With the probe step alone (main runs still at 2 ps), a tt run moved no
figure by more than 200 ppm (``build/dev/ring2_ring_tt``).

The CPU time depends strongly on how busy the machine is, because the cores
share their caches and a loaded core runs slower. The CI figures came with
eight benches side by side.

.. list-table::
   :header-rows: 1

   * - run
     - cpu_minutes
     - load on the machine
   * - CI, tt, ss, ff
     - 11.0, 8.9, 8.0
     - eight benches side by side
   * - tt, probe step only
     - 7.7
     - 12 ngspice runs, load average 9, early in the run
   * - tt, commit 27c7473 (``build/dev/ring2_base_ring_tt``)
     - 4.9
     - up to 2 other ngspice runs
   * - tt (``build/dev/ring2_ring_tt3``)
     - 4.4
     - 2 ngspice runs, load average 2.4, at its end
   * - tt (``build/dev/ring2_ring_tt4``, just after the run of 27c7473)
     - 3.8
     - up to 2 other ngspice runs
   * - ss
     - 4.0
     - not recorded
   * - ff
     - 4.4
     - not recorded

Run back to back on a quiet machine, the bench at tt went from 4.9 to 3.8
CPU minutes. The main sweeps went from 23 to 29 s each to 18 to 21 s, and
the clocked settle of the bias block (about 50 s) is now the largest single
run.

What we tried and left
----------------------

The clocked settle of the bias block takes 40 reference cycles at tt from
its operating point, and its steps are set by the error test at the clock
edges rather than by the 5 ps limit. At 10 ps it took 42 s of CPU against 45
s and ended with the gate's mean 12 uV lower. At 20 ps it stopped with
"timestep too small" at node icp0 at 11.07 ns, and with gear at 20 ps it
took 23 s and ended 97 uV lower. KLU took 47 s. The settle stays as it was.

Visiting the bands in Gray code order would turn over one bit a step and
save a fifth of each sweep's settling cycles, but it jumps up to eight bands
at a time. The settling allowance of two cycles a bit was found on steps of
one band, and a larger jump moves vring further, so we kept the plain order.

A probe that stops after a counted number of rising edges would save about
a fifth of the probe time. It would also hand over the ring's state earlier
after its start, and we did not make the runs that would show that this
does not matter.
