Paused channels near the spur row at ss
=======================================

Symptom
-------

With the LMS paused within 2^-6 of an integer, the model bench misses the
-35 dBc spur row at every corner: -29.74 dBc at tt, -33.75 dBc at ss and
-32.36 dBc at ff (build/dev/m16b_tt, _ss and _ff, model). The worst
channels are at 2^-7, which the LMS ran before, reading -41.5 to -57.7 dBc
then. Nearly every paused channel reads 3 to 10 dB above the 20 log10(e)
that its own gain error e would give. The table below is the ss run
without the pump transfer, and the run with it read the same to 0.2 dB.

.. list-table:: Paused channels at ss (model bench, build/dev/m16_ss, model, pump from the DC deck)
   :header-rows: 1

   * - channel
     - gain error
     - 20 log10(e)
     - spur read
   * - 18 + 512/65536
     - +0.976%
     - -40.2 dBc
     - -33.76 dBc
   * - 28 + 512/65536
     - -0.519%
     - -45.7 dBc
     - -41.68 dBc
   * - 18 + 8/65536
     - +0.743%
     - -42.6 dBc
     - -35.26 dBc
   * - 28 + 8/65536
     - -1.055%
     - -39.5 dBc
     - -38.28 dBc
   * - 18 + 65535/65536
     - +0.986%
     - -40.1 dBc
     - -38.66 dBc
   * - 28 + 65535/65536
     - -0.514%
     - -45.8 dBc
     - -35.87 dBc

The gain errors are those of the foreground measurement (CAL_GAIN with bit
16 set on every channel), inside the 1.5% that the measurement aims at. At
tt they are all positive, +1.05 to +1.50%, and 28 + 2^-7 reads -29.74 dBc
with +1.495%, 6.8 dB above its 20 log10(e).

Cause
-----

A paused channel runs the measured gain with binary stage weights, so the
worst seed's stage mismatch stays in its codes, while the LMS channels
learn a weight per stage. A replay of the worst channel with a straight DTC
of the same end points reads -58 dBc against -29.7 dBc (below), so the
mismatch, not the measured gain, makes the tone.

Fix
---

None yet, after three attempts. The LMS running within 2^-8 of an integer
walked off (failure note on the LMS's near-integer walk), the pause within
2^-6 on the foreground gain with binary weights gives the figures above, and
stages learning against each other inside the pause (below) missed too. The
row is not eased. The spur row stands in ``signoff/pending`` with these
figures, and the model bench fails spur_dbc at tt, ss and ff until the stage
weights of a paused channel are right.

Stage weights on the worst channel
----------------------------------

We replayed 28 + 512/65536 at tt in the edge model with the parameters
that the m16b_tt run saved for that channel (worst DTC seed, pump transfer,
calibration ring). The replay reads -29.74 dBc and +1.495%, as the bench
did. The same replay with a straight DTC table of the same end points
(d(0) and d(255) kept, so the binary weights are the true ones and the
foreground measurement gives the same word 23404) reads -58.19 dBc with a
gain error of -0.10% (build/dev/l17_replay, model).

So the stage mismatch accounts for nearly the whole tone. The measured gain
is right for the DTC's ends, and the +1.5% that the bench prints is the
slope that the mismatch bends into the 92 codes this channel sweeps. The
worst seed's bit delays, in units of its end-point LSB, are listed below.

.. list-table:: Worst seed at tt, delay of each bit over (d(255) - d(0)) / 255
   :header-rows: 1

   * - stage
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - delay (LSB)
     - 0.64
     - 1.51
     - 3.34
     - 7.64
     - 15.41
     - 31.53
     - 65.29
     - 129.70

A static estimate from the same table agrees. Sweeping the wanted delay
over one ring period (codes 0 to 92) with binary weights leaves a 1.22 ps
tone at the fundamental with a perfect gain (-31.4 dBc), 1.80 ps with a
1.5% gain error that adds to it (-28.1 dBc), and 0.68 ps from the gain
error alone on a straight DTC (-36.5 dBc). The peak INL of the table is
-2.43 to +2.65 ps.

Third attempt: stages learn against each other
-----------------------------------------------

On a channel within 2^-6 of an integer that runs a measured gain, the LMS
ran its per-stage update, and every update's change of the
full-scale sum is taken back from stages 2 to 7 in proportion to their
binary weight (2^stage / 255, as two shifts, stages 0 and 1 following
stage 2 as before). The sum stays at 255 LSB, so the common gain is the
foreground one. The pause on gain_init, on ref_lost and at frac = 0 is
unchanged, and so was cal_fail. The change to rtl/lms.sv was tried on a
side branch and not kept, because it misses the row and fails the logic
bench's S2 case.

Replays of the saved tt parameters, with the bench's paused run of 118 us
and with the LMS channels' 255 us, gave the figures below (model,
build/dev/l17_replay). The second step size is the same update with the
step divided by 4.

.. list-table:: Paused channels at tt with relative learning (edge model replays)
   :header-rows: 1

   * - channel
     - before
     - full step, 118 us
     - full step, 255 us
     - step / 4, 118 us
     - step / 4, 255 us
   * - 28 + 512/65536
     - -29.74 dBc
     - -37.85 dBc
     - -41.79 dBc
     - -30.81 dBc
     - -34.21 dBc
   * - 18 + 512/65536
     - -33.51 dBc
     - -32.45 dBc
     - -27.49 dBc
     - -34.79 dBc
     - -32.85 dBc
   * - 18 + 8/65536
     - -35.35 dBc
     - -39.78 dBc
     - not run
     - not run
     - not run

At N = 28 the stages move toward the true ones (stage 6 at 65.48 against
65.29 after 255 us). At N = 18 stage 6 walks the wrong way, to 62.69 after
255 us, and the tone grows although the fitted gain error is only +0.27%.
At N = 18 the sweep reaches code 142, so stage 7 is used on the last tenth
of each period and every wrap jumps from a code with stage 7 set to code 0.
We think the early bits around the wrap, which the loop is still tracking,
load stages 6 and 7 with the wrap's error, but this was not checked.

The logic bench's S2 case (N = 20 + 2^-7, ideal DTC, 200 us) failed with
the full step, -1.28% against the 1% it asks, with stage 6 at 65.08 and
stage 7 at 126.84. With the step divided by 4 it passed at -0.59%.

Neither step meets -35 dBc on every paused channel, so neither is in the
logic.

The model bench at tt with the full step (build/dev/l17_model_tt, model,
11.43 CPU minutes) misses fractional_spur at -32.45 dBc, on 18 + 512/65536.
The table compares it with m16b_tt, the same bench before the change.

.. list-table:: Paused channels at tt, model bench (m16b_tt against l17_model_tt)
   :header-rows: 1

   * - channel
     - gain error before
     - spur before
     - gain error after
     - spur after
   * - 18 + 512/65536
     - +1.364%
     - -33.51 dBc
     - +0.341%
     - -32.45 dBc
   * - 28 + 512/65536
     - +1.495%
     - -29.74 dBc
     - +0.187%
     - -37.85 dBc
   * - 18 + 8/65536
     - +1.049%
     - -35.35 dBc
     - +0.690%
     - -39.78 dBc
   * - 28 + 8/65536
     - +1.314%
     - -31.57 dBc
     - +0.176%
     - -39.58 dBc
   * - 18 + 65535/65536
     - +1.285%
     - -37.82 dBc
     - -0.000%
     - -46.44 dBc
   * - 28 + 65535/65536
     - +1.436%
     - -36.85 dBc
     - +1.723%
     - -35.27 dBc

The LMS channels read as before (23 + 19661/65536 at -46.17 dBc and
+0.253%, 23 + 33024/65536 at -51.09 dBc), lock_time is 10.66 us and
lms_error_pct 0.346%. Five of the six paused channels improve by 1 to 9 dB.
18 + 512/65536 gets worse by 1 dB and holds the row, and 28 + 65535/65536
passes with 0.27 dB to spare on the 20 log10(e) that stands in for its
unresolved tone. Note that the bench runs a paused channel for 118 us, so
its spur window starts while the stages are still learning.

The logic bench with this change (all 48 cases, edge model) passed every
case but S2, which failed at -1.28%. The six R45
near-integer cases pass. ss and ff were not run, because tt does not meet.

With a straight DTC of the same ends and the relative learning on, the
bench's 118 us replay reads -46.15 dBc at 18 + 512/65536 and -52.48 dBc at
28 + 512/65536 (-58.19 dBc without learning), so the walk by itself costs
some margin but does not reach the row. The miss at N = 18 comes from how
the worst seed's mismatch is learned there. Stage 6 moves away from its
true 65.29 LSB while stage 7, used only on the last tenth of each period,
takes up the held sum. Stages 0 and 1 follow stage 2 at a half and a
quarter, although this seed's are at 0.64 and 1.51 LSB, and that error is
also seen by the stages above. Which of the two drives stage 6 was not
checked. A next attempt could hold the delay of the code that spans one
ring period rather than the full-scale sum, and could learn stages 0 and 1
on their own inside the pause.
