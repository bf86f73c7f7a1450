Divider bench runs abort at time steps above 4 ps
=================================================

Most of the divider bench's time goes into the two walks at the bottom of
the ring's range, about 4.3 of its 7.4 CPU minutes at tt. There the clock is
flat for most of each period, and three time points in four sit at the
longest step the run allows. We tried to lengthen that step to make the walks
cheaper. Each longer step that we tried, from 6 to 20 ps, aborted with
"timestep too small" at some corner, so the walks stay at 4 ps.

The runs below are the walk at 0.9 times the ring's bottom frequency (3.744
GHz at tt, 107 ns) unless the corner column says otherwise. Where the p
column says fixed, the XSPICE walker is taken out of the deck and p is held
by sources, so that no event-driven device is in the circuit.

.. list-table::
   :header-rows: 1

   * - longest step
     - integration
     - p
     - corner and walk
     - result
   * - 4 ps
     - trap
     - walker
     - tt, ss, ff, both walks
     - complete (103k Newton iterations at tt)
   * - 6 ps
     - trap
     - walker
     - tt and ss, both walks
     - complete, 22% fewer iterations
   * - 6 ps
     - trap
     - walker
     - ff, both walks
     - abort at 9.1 and 10.1 ns
   * - 8 ps
     - trap
     - walker
     - tt
     - abort at 4.70 ns, as out rises
   * - 8 ps
     - trap, xmu 0.4
     - walker
     - tt at 0.9, ss both walks
     - complete, 30% fewer iterations
   * - 8 ps
     - trap, xmu 0.4
     - walker
     - tt at the bottom frequency
     - abort at 11.7 ns, as out rises
   * - 8 ps
     - trap, xmu 0.4
     - walker
     - ff, both walks
     - abort 11 ps after the start
   * - 8 ps
     - gear 2
     - walker
     - tt
     - abort at 8.85 ns, as p0 changes
   * - 8 ps
     - trap
     - fixed
     - tt
     - abort at 7.37 ns in xdrive.n_m0_d
   * - 8 ps
     - gear 2
     - fixed
     - tt
     - complete, 30% fewer iterations
   * - 8 ps
     - gear 2
     - fixed
     - ff at the bottom frequency
     - abort 10 ps after the start in xp2.n_m0_d
   * - 12 and 20 ps
     - gear 2
     - fixed
     - tt
     - abort at 2.5 ns and 0.32 ns in xdrive.n_m0_d

The aborts come where the circuit moves after a long flat stretch: as out
rises and the walker's bridge reacts, as p changes, and in the drain
networks of the kit inverters that drive the clock and p. Those networks hold
resistors of 0.03 ohm on nodes of a few aF. With every integration method and
with the walker taken out, some corner stopped, so we found no setting that
lets the walks take longer steps. A sine clock in place of the pulse aborted
70 ps after the start at 10 and 16 ps. The Newton work per time point did not
fall with a looser reltol or vntol, with bypass, or with xtrtol set back to 7
either, so the number of time points sets the run time.

The bench therefore runs every walk and every fmax probe at 4 ps and keeps
1 ps for the run at the ring's top, the only one whose delay, high time and
power are read. At 4 ps out's edges come within 2.5 ps of a 1 ps run. We
checked the counting at 4 ps against the 1 ps runs of the same decks.

.. list-table::
   :header-rows: 1

   * - run
     - tt
     - ss
     - ff
   * - every ratio at 1.1 times the ring's top
     - counts right
     - counts right
     - counts right
   * - fmax probe at 1.5 times that
     - counts right
     - counts right
     - counts right
   * - fmax probe at 1.75 times
     - 32 for 31
     - 32 for 31
     - 32 for 31
   * - fmax probe at 1.625 times
     - counts right
     - 32 for 31
     - counts right
   * - every ratio at the fmax found
     - counts right
     - counts right
     - counts right

These are the outcomes of the 1 ps runs as well, so the fmax bracket does
not move. The p window read from the walk at 1.1 times the ring's top moves
by at most 1.8 ps against the time at which p is written (tt 18.5 to 20.3
ps, ss 19.9 to 20.3 ps, ff 17.1 to 16.3 ps), because out's rise and p's edges
are read on a coarser grid.

Why the longer steps abort
--------------------------

We reran the bottom walk at tt (the CI deck of commit 27c7473, 2.552 GHz)
with a longest step of 8 ps and read the waveforms up to the abort. With trap
integration the cells' outputs ring after every transition at half the step
rate: div1 and div2 read 0.730, 0.681, 0.710, 0.694 and 0.703 V on
successive points after settling high, and the ringing was still there when
out rose at 18.97 ns, where the run stopped. ngspice gave "timestep too
small ... cause unrecorded", which it prints when the step was cut by the
truncation-error test and no Newton failure named a node. Trap is not
damped for nodes whose time constant is far below the step, and the kit
cells' extracted networks are full of them, so the history that the error
test reads carries the ringing and the step collapses when the next fast
edge arrives. At 4 ps the ringing stays small enough.

.. list-table:: Bottom walk at tt, longest step 8 ps (hand runs)
   :header-rows: 1

   * - setting
     - result
   * - trap
     - abort at 18.97 ns as out rises (third rise), 1.8 times fewer points
       than at 4 ps up to there
   * - trap, xtrtol 7
     - abort at 18.97 ns, the same points
   * - gear
     - abort at 5.93 ns as div1 falls
   * - gear, KLU
     - abort at 6.79 ns

Gear removes the ringing but stopped earlier, also on the error test. A
breakpoint on each input edge would not help, because the pulse source
already puts one on every corner of the clock, and the aborts came 50 to
160 ps after an edge, as the count ripples through the cells. The walks
therefore stay at 4 ps, and they remain about three quarters of the bench's
time points (92.6k of 123k at tt).

KLU did not make the walks cheaper either. The bottom walk at tt gave the
same time points under KLU (44301 against 44292) and the same out edges
within 1e-5 ps, and the first 20 ns of it took 16.0 s of CPU against 16.2 s
with the default solver when the two ran side by side. The divider bench
took 7.8 CPU minutes at tt with the machine lightly loaded (two to three
ngspice runs, ``build/dev/ring2_mmd_tt``), against 18.2 in the CI run, whose
machine ran eight benches at once.

KLU and the fmax probe
----------------------

With the ring fed by the bias block, the divider's decks were switched to
the KLU solver to save time. In the CI run of the change that did so, the
first fmax probe at ss (13.35 GHz, 4 ps longest step) stopped with "timestep
too small" at 4.27 ns, so the bench gave no figure at ss. The same deck with
the default solver ran to its end in 12 s (hand run of the saved deck). The
divider's decks keep the default solver, and the ring sweep, whose runs
were checked under KLU at every corner, keeps KLU.

Room in the CPU budget
----------------------

The divider bench should take 6 CPU minutes a corner or less, so that the
monitor, pem and flow benches fit in the signoff run. In the CI run of
bb3afff it took 8.1, 8.5 and 7.4 minutes at tt, ss and ff. We reran its walks
at the ring's bottom by hand from CI's decks (build/hand/mmd_ss and mmd_ff).

The bottom walk at ss took 160 s of CPU for 49026 time points. 87% of that
is the devices' load, at 3.0 Newton iterations a point. At ff its 42673
points over 152 ns average 3.56 ps, so nine points in ten sit at the 4 ps
limit. A walk's cost is therefore its length over 4 ps, and the two walks
are about 5.6 of the bench's minutes at ss. The row asks for every ratio 16
to 31 at the ring's bottom and at 0.9 times it, which is 376 input periods a
walk plus 29 for the start from rest.

.. list-table:: Walks and the top run by hand, CI's decks
   :header-rows: 1

   * - change
     - run
     - result
   * - longest step 6 ps
     - bottom walk, ff
     - abort at 15.19 ns ("timestep too small ... cause unrecorded"), as
       in the table above before the ring was fed by the bias block
   * - longest step 5 ps
     - both walks, ff
     - abort at 88.0 ns and 13.9 ns, the same message
   * - ``.option xtrtol=7`` at 4 ps
     - bottom walk, ff
     - 42674 points against 42673 and the same CPU time, since the step
       sits at its limit
   * - ``.save`` of the eleven vectors that the table holds
     - bottom walk, ss
     - the same table byte for byte, 155 s of CPU against 160 s side by
       side, 28 MB instead of 442 MB
   * - top run at 2 ps instead of 1 ps
     - ss
     - 22.5 s against 25.7 s of CPU, delays 0.2 ps longer

The bench now saves only the vectors that it writes. The top run keeps 1 ps,
since 3 s are not worth its delay and high time. A 5 ps step would have
saved at most a fifth of the walks, and it stopped at ff as well, the bottom
walk at 88.0 ns and the walk at 0.9 times it at 13.9 ns ("timestep too small
... cause unrecorded"). We found no way to the 6 minutes that keeps every
ratio at both frequencies.

The bench ran once at each corner with this change (build/dev/p15_mmd_tt,
p15_mmd_ss and p15_mmd_ff, schematic) and gave CI's figures exactly.

======================  ===============  ===============  ===============
figure                  tt               ss               ff
======================  ===============  ===============  ===============
ring_fmax_ghz           11.2498          8.0851           14.7868
ring_fmin_ghz           2.5518           2.4270           2.6467
fmax_ghz                17.0154          12.2287          20.3318
speed_margin_pct        37.50            37.50            25.00
high_ns                 1.0249           1.4277           0.7798
delay_ps                138.30           187.25           105.80
delay_spread_ps         0.321            0.236            0.374
p_window_ns             1.0111           1.4071           0.7716
power_mw                0.0415           0.0268           0.0639
low_errors              0                0                0
cpu_minutes (CI / new)  8.0 / 10.0       8.5 / 10.2       7.3 / 7.9
======================  ===============  ===============  ===============

Every figure but the CPU time is the same in CI's run and ours. The CPU
minutes rose although the runs did less work, because this machine ran the
same decks more slowly per CPU second than CI did. The bottom walk at ss took
160 s of CPU by hand and 201 s in the bench run, whose CPU and wall times
agree within 3%, while CI's processes got only about 0.7 CPU seconds per
second of their wall time. Note that at this
speed the bench is at or just over its budget of 10 minutes at tt and ss.
