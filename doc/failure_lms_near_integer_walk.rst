LMS walking off a measured gain near an integer
===============================================

With the foreground DTC gain in place, the first logic built paused the LMS
only within 2^-8 of an integer, so a channel 2^-7 away started from the
measured gain and then ran the LMS on its own fraction.

Cause
-----

So close to an integer the residue sweeps once every 128 cycles, and the loop
follows the slow sawtooth of time error that a gain error leaves. The early
bit shows the error only for a few cycles after each wrap, and the rest of
its updates are noise and the loop's own response. The LMS's scale step moves
all eight stages together on every one of those updates, and the per-stage
steps then go on walking.

In the logic bench's S2 case (tt, N = 20 + 512/65536, 200 us, edge model) the
measured gain started 0.06% off the ideal. With the scale step the LMS ended
28.8% short (stage 7 at 184 against 128), and without it 5.8% short. Either
gives a near-integer spur far above -35 dBc. Cold starts of 200 us at N = 20
plus 2^-6, 2^-5, 2^-4 and 2^-3 ended at -0.44, -0.32, -0.30 and -0.15% with
the scale step skipped.

Fix
---

The LMS pauses within 2^-6 of an integer (frac[15:10] all 0 or all 1), where
the measured gain serves alone with binary weights, and it skips the scale
step whenever the modulator runs on a measured gain. The scale step is kept
for the fallback on gain_init, which may be 35% off at ff. The S2 case then
ends at +0.05% with every 256-cycle window in lock within 1 ppm of the
programmed ratio (logic bench, ``build/dev/l15_logic4``, edge model).

Relative learning inside the pause
----------------------------------

A later attempt, tried on a side branch and not kept, let the stages learn
against each other inside the pause,
with every update's change of the full-scale sum taken back from the stages
in proportion to their binary weight, so that the common gain stays at the
measured one. The sum then held at 255.0 LSB, but the stages themselves
walked. In the S2 case (edge model, ideal DTC, 200 us) stage 6 ended at
65.08 and stage 7 at 126.84 LSB, which bends the slope over the 129 codes
that the channel uses by -1.28%, and the case failed. With the step divided
by 4 the same case ended at -0.59%. The failure note on the paused
channels' spur gives the spur figures of both.
