Model against the settling run: the pump's static offset
=========================================================

The loop bench compares its settling run with an edge-by-edge model started
from the same preset, the run's first phase error and the run's ctrl at the
first divider edge. Until this landing that was a separate step model
(model/settling.py, now removed), and the sections below up to "One model"
were written about it. step_error_pct is the largest
gap between the two trajectories as a share of the step, and the
specification allows 20% (model_agreement). With an ideal pump at its
nominal current the bench printed:

======  ===============  ====================  ==================
Corner  step_error_pct   Model, last 64 (ps)   Run, last 64 (ps)
======  ===============  ====================  ==================
tt      18.78            -9.37                 2.25
ss      22.45            -9.00                 4.10
ff      19.67            -9.53                 2.52
======  ===============  ====================  ==================

The last two columns are the mean error over the last 64 cycles. The model
overshoots to about -15 ps and comes back slowly, while the run barely
overshoots and ends a few ps positive. The gap grows over the first 20
cycles to 10 to 14 ps and then stays there.

What the run's pump does
------------------------

We read the settling run's waves back (tools/loop_step_replay.py reads a
loop bench folder and replays the model against it). The run saves ctrl
only, so the filter's inner node was rebuilt from ctrl through R and C1, and
the charge into the filter in each reference cycle was taken from both. This
charge lies on a line against the cycle's phase error, with a residual of
0.004 to 0.005 fC a cycle over the whole run:

======  ===========  ===========  =========================
Corner  Slope (uA)   Nominal Icp  Error at zero charge (ps)
======  ===========  ===========  =========================
tt      18.79        18.50        10.30
ss      35.51        33.88        11.79
ff      12.02        12.07        10.55
======  ===========  ===========  =========================

So the detector and pump put a static charge of 0.19, 0.42 and 0.13 fC
into the filter in every cycle at zero error, and the loop settles where the
pump cancels it, about 11 ps late. The model with an ideal pump settles at
zero. This line was taken from the run that the model is compared with, so
it served to find the cause only. No figure of it goes into the bench.

The known parts of that offset fall well short of it:

* The detector's net pulse is zero with fb 2.97, 3.55 and 2.61 ps behind
  ref_d (model bench, detector with 12 ps input edges).
* With both legs on, the pump's DC sweep gives a net 0.47, 0.79 and 0.37 uA
  out of the pump at the preset ctrl (model bench's pump sweep at icp 6, 12
  and 1). Over the reset pulse (54, 75 and 40 ps) this is 1.4, 1.7 and
  1.2 ps of offset.
* With both legs idle the pump's output leaks about 1 pA at ss (0.004 fC a
  cycle), which is nothing.

That leaves about 6 ps at every corner for the charge that the switches move
as the legs swap, which no DC sweep can see.

The ten cycles on transistors give the same kind of figure, the error plus
the cycle's charge over the nominal Icp. It is 6.4, 6.4 and 9.3 ps at tt, ss
and ff, within 0.5 ps (0.9 ps at ff) from cycle to cycle, but short of the
settling run's. The two runs feed the detector different fb edges. ref_d
rises in 11, 16 and 8 ps (20 to 80%) at tt, ss and ff in both runs, and so
does fb from the real divider, while fb from the edge source's buffer rises
in 6, 9 and 5 ps. We did not split this further. The ten-cycle run's offset
is not the one the settling run has, so it cannot serve the model.

Pump transfer run
-----------------

The loop bench now measures the detector and pump with the settling run's
own blocks and edges, in a run of its own (pump_transfer in
benches/loop.py). The reference buffer and DTC make ref_d at a fixed code
(half the DTC gain), and fb comes from the edge source's output buffer
driven open loop at the reference rate. The bias block starts from the
bias run's state at the trimmed code, ctrl and the filter start at the
preset ctrl, and the run takes the settling run's chgtol, trtol, guard and
10 ps step. fb lags ref_d by about 10 ps plus 0, 20, 0, -20, 40 and 0 ps in
six cycles after one that starts the pump's own nodes. The charge of each
cycle is read as the loop bench reads it in the ten-cycle run, and a line
through charge against error gives the pump's gain and the error at which
its net charge is zero. The run also gives the detector's delay from the
later input edge to the later of up and dn, and the reset pulse. It costs
1.2 to 1.4 CPU minutes and runs beside the settling run, after the ten
cycles on transistors.

The step model took the gain as Icp, the offset (the pump's charge is
-Icp times the error less the offset) and the delay (the charge lands that
long after the later edge). The filter is read from circuits/lf.sp at the
corner, which gives the same values as before. The ring is the fitted cubic
that the edge source also uses, so the model already had the ring's local
gain at the run's ctrl.

Results
-------

Pump transfer runs of eight cycles (two to start the pump), at the preset
ctrl of the saved runs, and the model replayed on their settling waves:

======  ==========  ===========  ==========  ===========  ==========  ============  =============  ==============
Corner  Gain (uA)   Offset (ps)  Delay (ps)  Reset (ps)   Nominal     Gain alone    Gain, offset   All three
======  ==========  ===========  ==========  ===========  ==========  ============  =============  ==============
tt      18.81       10.46        32.5        54.0         18.78%      18.58%        4.79%          4.75%
ss      35.54       11.63        39.9        75.1         22.45%      21.42%        4.24%          4.23%
ff      11.98       10.42        27.3        40.3         19.67%      19.81%        3.25%          3.23%
======  ==========  ===========  ==========  ===========  ==========  ============  =============  ==============

The gain agrees with the slope of the settling run's own charge within 0.5%
and the offset within 0.2 to 0.4 ps. The offset is the whole story. The
measured gain alone moves the figure by at most 1 point, and the delay by
less than 0.1 point, since a kick 30 to 40 ps late moves the next divider
edge by far less than a ps. The largest gap that remains is 2.3 to 3.5 ps,
at cycles 5 to 16, and the model's mean over the last 64 cycles is within
0.3 ps of the run's.

The bench itself takes a pump transfer run of five cycles, one to start the
pump, and fb 0, 20, -20 and 40 ps off its centre in the other four. It ran
once at each corner (`signoff sim signoff/portem.toml loop --corner C`,
folders build/dev/b_loop_tt, b_loop_ss and c_loop_ff):

======  ===============  ==========  ===========  ===============  ===============
Corner  step_error_pct   Gain (uA)   Offset (ps)  settle_error_ps  Nominal pump
======  ===============  ==========  ===========  ===============  ===============
tt      5.03             18.94       10.37        3.528            18.83%
ss      4.38             35.79       11.80        4.336            22.34%
ff      3.76             12.18       10.77        4.629            19.62%
======  ===============  ==========  ===========  ===============  ===============

The last column is the same run's waves replayed with the nominal pump, no
offset and no delay. The settling run and the runs on transistors gave the
same figures as before within their noise (count error 0, correction sign
+1 at every corner).

One model
---------

The step model served the comparison and nothing else, while lock time,
LMS, spur and monitor came from model/edge.py with an ideal pump. Now the
edge model carries the pump transfer run's figures itself
(Parameters.with_pump), and the loop bench's step_error_pct comes from the
edge model's own phase step (edge.phase_step), with an ideal modulator in
place of the logic so that the DTC codes are whole numbers as in the run.

.. list-table:: Pump figures in the edge model
   :header-rows: 1

   * - parameter
     - from the pump transfer run
     - how the model uses it
   * - pump_scale
     - pump_gain_ua
     - scales Icp so that the trimmed code gives the measured gain
   * - pump_offset
     - pump_offset_ps
     - holds back the up leg (or the dn leg if negative) by the offset
   * - pump_delay
     - pump_delay_ps
     - both legs turn on this long after their input edges
   * - reset_pulse
     - reset_pulse_ps
     - both legs turn off this long after the later leg turned on

A cycle's net charge is then -Icp times the error less the offset, as in the
transfer run. The transfer run's offset already holds the legs' mismatch
over the reset pulse, so the loop bench sets no pump_mismatch on top. The
model bench has no transfer run of its own, so there the offset and delay
stay at zero and the mismatch comes from its pump sweep, as before.

Replayed on the settling waves of main's last CI run (loop bench folders
at tt, ss and ff, with the figures that each run printed), the edge model
gives:

======  =======================  ======================  ===================  ==================
Corner  step_error_pct, edge     step_error_pct, CI run  Model, last 64 (ps)  Run, last 64 (ps)
======  =======================  ======================  ===================  ==================
tt      4.33                     4.65                    2.39                 2.19
ss      6.04                     4.77                    4.24                 4.11
ff      3.36                     3.31                    3.25                 2.94
======  =======================  ======================  ===================  ==================

The CI column is the step model's figure on the same run. At ss the edge
model's largest gap, 4.6 ps at cycle 16, is 1.0 ps more than the step
model's. The two models differ in the whole DTC codes and in the ring's
frequency, which the edge model takes as linear about ctrl at each event.

The loop bench itself ran once with the edge model, at ss where the figure
is tightest (`signoff sim signoff/portem.toml loop --corner ss`, folder
build/dev/m14_loop_ss). Its transistor and settling runs repeated the CI
run's figures exactly, step_error_pct came to 6.04, and the bench took 18.8
CPU minutes.

Why the settled error sits below the offset
-------------------------------------------

The settling run's mean error over its last 64 cycles (settle_mean_ps,
2.2, 4.1 and 2.9 ps in the CI run) is far below the pump's zero-charge
offset of 10.4 to 11.8 ps, although a type-II loop must settle where the
pump's net charge is zero. The run is not settled. After a 70 ps step the
loop undershoots and comes back through the filter's zero, which takes 160
cycles at tt and ff and 320 at ss, and the 80-cycle run ends inside that
tail. Its own settle_drift_ps (2.7, 0.5 and 6.3 ps between the halves of
the last 64 cycles) shows it still moving up.

The edge model shows this on the same preset when it runs on. It gives the
mean of the 64 cycles that end at each count below (replayed on the CI run's
figures, model):

======  ==========================  =====  =====  =====  =====  =====
Corner  Pump                        80     160    320    640    4000
======  ==========================  =====  =====  =====  =====  =====
tt      as measured                 2.54   9.98   10.45  10.46  10.45
tt      offset set to zero          -9.21  -0.54  0.01   0.02   0.00
ss      as measured                 4.46   10.18  11.71  11.78  11.75
ss      offset set to zero          -8.64  -1.89  -0.08  0.00   -0.03
ff      as measured                 3.29   11.84  11.49  11.50  11.52
ff      offset set to zero          -9.81  0.39   -0.02  -0.01  0.01
======  ==========================  =====  =====  =====  =====  =====

With no offset, cycles 17 to 80 lie about 9 ps below zero on average, and
the offset lifts that tail to 2 to 4 ps. From cycle 160 on the error stands
at the offset within 0.5 ps (320 at ss). So settle_mean_ps measures the
step's tail, not the pump, and the 20 ps lock criterion does lose half its
room to the offset once the loop has settled.

A settling run of 160 cycles on the CI run's tt deck was started to show
the same on the schematic, and was stopped after 6 minutes so that the loop
and model benches could run within the two ngspice runs allowed. It gave no
figure.
