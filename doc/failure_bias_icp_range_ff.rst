Pump trim range placed too high for ff
======================================

The pump current is vdd/2 over Rsense, scaled by icp[3:0] in 15 steps of
about 15% (8.6:1 at tt). The trim picks the code whose 1.15^icp x D is
nearest K x Cmean, with K = trim_target / 256. K and the current of icp 0
together set the product Icp R abs(kf) that the trim aims at, 0.085 V, so
the two must always move together (K x Icp0 = 72 x 8 uA before this change).

Cause
-----

The trimmed codes sat at the top of the range. In the last CI run the logic
picked icp 5 to 6 at tt, 11 to 12 at ss and 0 to 1 at ff (model bench,
estimate). At ff, N = 18 to 21 keep band 0 stepped down, with kf about
-4.2 /V. The trim wants code -1.4 there, so it clamps to icp 0 and raises
trim_fail (``acquire ff N = 18 + 0`` in the logic bench), and the products
land at 0.104 to 0.108 V against the 0.11 V limit. At ss codes 13 to 15 were
never used.

Fix
---

The whole scale moves down by 1.25, which is 1.6 codes. Npscale, the diode
that Nibias copies, goes from 32 to 40 fins, so icp 0 is 6.4 uA at tt instead
of 8 uA. ICP_UNIT in model/loop.py now holds 6.4 uA, and the edge model, the
loop bench and the pump bench import it. K rises from 72 to 90 with it
(90 x 6.4 uA = 72 x 8 uA), so the trim still aims at 0.085 V and every code
it picks moves up by 1.6. model/loop.py carries trim_target 90. The reset
value in rtl/regs.sv and rtl/portem_logic.sv, the default in tb/logic.py and
tests/cases/logic_tb.sv must change to 90 in the same merge. Without that,
the logic keeps the old codes with a fifth less current.

The lower current lets the pump's mirrors lose less over the codes, which
raised the step from code 11 to 12 at ss from 16.30 to 16.43% against the
16.5% limit. The icp2-and-icp3 leg (Nhi23) goes from 34 to 33 fins, which
brings that step to 15.4% and the largest step at ss to 16.00%.

Results
-------

Pump bench (``signoff sim signoff/portem.toml cp --corner CORNER``,
schematic, runs build/dev/pump2_cp33_tt, _ss and _ff):

.. list-table::
   :header-rows: 1

   * - corner
     - icp 0
     - icp 15
     - icp 15 / icp 0
     - steps
     - mismatch
     - vstep settle
   * - tt
     - 6.40 uA
     - 54.9 uA
     - 8.59
     - 14.96 to 15.65%
     - 4.68%
     - 323 ns
   * - ss
     - 5.24 uA
     - 43.4 uA
     - 8.28
     - 14.55 to 16.00%
     - 5.50%
     - 505 ns
   * - ff
     - 8.38 uA
     - 72.2 uA
     - 8.61
     - 14.94 to 15.68%
     - 5.09%
     - 186 ns

The worst mismatch is still at icp 0 and 0.25 V, and the current of icp 0
moves by under 3% over 0.25 to 0.42 V at every corner, so the pump keeps its
compliance and its match at the new smallest current.

Model bench on this branch with trim_target still 72 in the RTL
(``signoff sim signoff/portem.toml model --corner ff`` and ``--corner ss``,
estimate, runs build/dev/pump2_model_ff and pump2_model_ss). The logic picks
the same codes as before and every product drops by a fifth. At ff N = 18 to
21 stay at icp 0 with 0.084 to 0.086 V and N = 22 to 28 at icp 1 with 0.076
to 0.077 V. At ss the products fall to 0.066 to 0.076 V, so
trim_product_low misses by 0.0002 V (0.0658 V at N = 26). The logic bench
(``signoff sim signoff/portem.toml logic``, model) still reads trim_fail in
``acquire ff N = 18 + 0``.

With trim_target 90 written before enable, the edge model's cold start on
the stored ring cases (tests/cases/ring_*.json, model, scratch runs under
build/dev/pump2_trim) picks icp 0 for ff N = 18 to 21 and icp 2 for N = 22
to 28, icp 13 at ss and icp 7 at tt, and every channel locks with no flag.
The case ``acquire ff N = 18 + 0``, run with the bench's own check at the
same K, passes: icp 0 as wanted, lock in 10.69 us, trim_fail never read.
Taking the model bench's counts above through the trim rule at K = 90 gives
products of 0.084 to 0.089 V at ff and 0.085 to 0.095 V at ss (estimate),
with code 13 the highest used at ss.
