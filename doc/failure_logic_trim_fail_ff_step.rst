trim_fail at ff N = 18 on band 0 stepped down
=============================================

At ff, N = 18 (4.5 GHz) lies near the top of band 0's control window, and the
band search now keeps band 0 with step_down, which places the channel near
the middle of the window. The trim then measures the stepped band's gain and
picks the pump code.

Cause
-----

The stepped-down band is steeper than band 0 itself. The ring bench gives a
fractional gain of -3.73 /V for band 0 stepped down at ff against -2.97 /V for
band 0 (``signoff sim signoff/portem.toml ring --corner ff``, schematic, run
through ``make edge_rings``). With that gain even icp 0 gives more than the
trim's target product, so the trim clamps to icp 0 and raises trim_fail. In
the logic bench (``signoff sim signoff/portem.toml logic``, model) the loop
still locks, in 10.54 us with no settled error, and lock clears the flag. By hand, icp 0 at ff (8 uA x 1.05 / 0.8) into 2.4 kOhm gives 25 mV,
and with 3.73 /V a product near 0.094 V, inside the 0.066 to 0.11 V window
but above the target (estimate).

The logic bench's case ``acquire ff N = 18 + 0`` requires that neither
search_fail nor trim_fail is ever read, and it stands in the bench's list of
known misses for this reason.

Fix
---

Not made yet. Either the pump's lowest code must go lower, or the step down
must be smaller at ff so that band 0 stepped down is less steep. The model
bench's loop-gain product at ff N = 18 tells whether the clamped code is
acceptable in the meantime.
