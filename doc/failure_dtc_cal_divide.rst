Foreground DTC gain off by the divider squared
==============================================

The first build of ``dtc_cal`` read a gain of 1773 at tt N = 23 +
19661/65536 against an ideal of 28354, 1/16 of it, with the right counts
(1896 at code 0 and 1095 at code 255). That was a single cold start of the
edge model with the logic bench's tt ring, run by hand and not kept.

Cause
-----

The formula it was built from put CAL_DIVIDE in the numerator of the ring's
period. ``cal_clk`` is the ring divided by CAL_DIVIDE, so a count n over
CAL_WINDOW reference cycles means a ring period of
CAL_WINDOW Tref / (CAL_DIVIDE n), and the DTC's step carries CAL_DIVIDE in its
denominator. With CAL_DIVIDE = 4 the gain came out 16 times too small.

Fix
---

The gain is 255 CAL_DIVIDE n_low n_high / ((N + f) CAL_WINDOW (n_low - n_high)).
The logic bench's acquisition case at that channel then reads 0.04% over the
ideal (``build/dev/l15_logic4``, edge model). The logic bench checks the
measured gain within 1.5% of the ideal on every acquisition and near-integer
case, so a divider of 2 against the model's 4 fails it by a factor of 4.
