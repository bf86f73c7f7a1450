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
still locks, in 10.54 us with no settled error, and lock clears the flag. By
hand, icp 0 at ff (8 uA x 1.05 / 0.8) into 2.4 kOhm gives 25 mV, and with 3.73
/V a product near 0.094 V, inside the 0.066 to 0.11 V window but above the
target (estimate).

The logic bench's case ``acquire ff N = 18 + 0`` requires that neither
search_fail nor trim_fail is ever read, and it stands in the bench's list of
known misses for this reason.

Fix
---

The pump's unit current went down by a factor of 1.25 (icp 0 at 6.4 uA at tt,
one shared constant ``ICP_UNIT`` in ``model/loop.py``), which adds about 1.6
codes below the old icp 0. trim_target went from 72 to 90 with it, so that
the trimmed product still aims at about 0.085 V, and its reset value in
``rtl/regs.sv`` and ``rtl/portem_logic.sv`` follows ``model/loop.py``'s
``TRIM_TARGET`` (``test_trim_target_reset_follows_the_model``).

With both changes the logic bench (``signoff sim signoff/portem.toml logic``,
model) runs ``acquire ff N = 18 + 0`` on band 0 stepped down at icp 0 with
trim_fail never read, and it locks in 10.71 us. The case has left the list of
known misses. Note that icp 0 is still the code chosen, so the channel sits
at the bottom of the trim's range at ff. On the ff offset ring the same
channel takes icp 2.
