Band search keeping the end band without the step
=================================================

When the band search keeps band 0 or band 15, it counts the same band once
more with the coarse step of the ring's fixed current and keeps one of the
two. The trim then decides from its own two counts whether the kept band
reaches the request over the control window.

Cause
-----

The first version kept the nearer of the two counts, as the fifth count does.
Both counts are taken with ctrl at vmid low, but a band does not reach
equally far on both sides of that count. The trim extends it by 1.5 D below
and only 0.625 D above, D being the count's change over one vmid step. A
request just above band 15's reach therefore lies nearer to band 15's own
count than to the stepped count, although only the stepped band reaches it.

The logic bench's case at ss, N = 28 + 65535/65536 (7.25 GHz), on the offset
ring showed it. Band 15 without the step spanned 6.47 to 7.07 GHz over the
window and counted 6.93 GHz at vmid low, while the stepped band counted
7.62 GHz and reached 7.25 GHz. The search kept band 15 without the step, the
trim raised search_fail, and the loop never locked. The run was a logic bench
run (``signoff sim signoff/portem.toml logic``) on development curves made
for the purpose (model), not on the stored rings: the ss ring scaled by 0.93
for the offset, and band 15 scaled by 1.1 for the step.

Fix
---

The stepped count is now judged by the reach on its side. A miss of a count
above the target is multiplied by 5 and one below by 12 (the ratio of 1.5 to
0.625), and the smaller product is kept. The same case then kept band 15 with
step_up and locked in 10.6 us. If exactly one of the two reaches the request,
this rule keeps it as long as both have about the same D. The fifth count is
unchanged. ``test_search_steps_up_at_band_15`` in ``tests/test_logic.py``
holds a ring on which only the scaled rule keeps the step.
