DTC stage ratios moving over corners
====================================

The DTC has three stages. Each stage is an inverter whose falling node is
loaded by capacitor cells through switches, with bits c0 to c2 in stage 1, c3
to c5 in stage 2 and c6 and c7 in stage 3. A stage-3 unit must be worth the
whole of code 63 plus one LSB, so the carry from 63 to 64 stays monotonic
with a DNL under 1 LSB only while the stage-3 unit is within about 1.5% of
that value.

Cause
-----

In the earlier netlist the stages were built from different parts. A stage-1
unit was 0.23 fF of ideal capacitor plus about as much again of switch,
clamp and wire capacitance, which does not follow ``cap_scale``. A stage-3
unit was almost all ideal capacitor, and stage 2 rose through a PMOS driver
and NMOS switches while stages 1 and 3 fell. The weights therefore drifted
apart over corners. The signoff runs of the dtc bench (schematic) gave
``monotonic = 0`` at ss and ff and a DNL of 2.0 LSB at ss. Hand runs with the
same structure and retuned capacitors (build/work/dtc2, a 0.5 fF stand-in
load) showed the drift directly:

=========================================  =====  =====  =====
ratio                                       ff     tt     ss
=========================================  =====  =====  =====
stage-2 unit over stage-1 unit              6.7    7.2    7.7
first stage-3 unit over delay of code 63    0.780  0.801  0.817
=========================================  =====  =====  =====

A 4.7% swing between ff and ss cannot be trimmed into a 1.5% window.

Fix
---

Every stage is now built from one cell: a transmission gate of 2 + 2 fins, a
1-fin clamp that holds an unused cell at vss, a 0.85 fF capacitor and its
wire. The ratios come from cell counts and driver fins of one device type:

=======  ============  =================  ===================
stage    driver        cells per unit     unit weight
=======  ============  =================  ===================
1        8-fin NMOS    1                  1 LSB
2        1-fin NMOS    1                  8 LSB
3        1-fin NMOS    8                  64 LSB
=======  ============  =================  ===================

All three nodes fall on the active edge, so one restoring inverter sits
between stages and an input buffer (2 and 4 fins) drives the 8-fin stage-1
driver. The same hand runs then gave 0.940 at ff and 0.942 at ss for the
second ratio of the table above.

Two trims remain. The stage-3 cell capacitor is 0.9 fF (6% over the
others), because a stage-3 cell adds a little less delay than a stage-2 cell
on its slower node. A fixed 4 fF on x3 keeps code 0 of stage 3 slow against
the edge of its input, so that the first stage-3 unit weighs nearly the same
as the later ones (a 1 fF base left a 4% spread between them at tt, 4 fF left
2.2%). With per-stage LMS gains the exact 8:1 ratios do not matter, but the
steps inside each stage and across every carry must stay positive.

The stage-2 carries are measured only with stage 3 empty, because the
restoring inverters isolate the stages and a hand run found stage 1 and stage 2 together
adding the same delay on top of code 192 as on top of code 0 to within 0.2 ps.

Results
-------

dtc bench, schematic, ``signoff sim signoff/portem.toml dtc --corner X``:

=======  ========  ======  =========  =========  =========  ===========
corner   range_ps  lsb_ps  dnl (LSB)  inl (LSB)  monotonic  worst carry
=======  ========  ======  =========  =========  =========  ===========
tt       394.7     1.548   0.95       0.76       yes        63 to 64
ss       599.1     2.349   2.31       1.53       no         191 to 192
ff       258.7     1.015   1.02       0.92       no         191 to 192
=======  ========  ======  =========  =========  =========  ===========

The step from 191 to 192 is -1.31 LSB at ss and -0.02 LSB at ff, so the
third stage-3 unit still adds less than code 63 at those corners. At ss this
figure is in doubt: the same deck started from a true operating point instead
of the bench's uic start gave code 192 a delay 5 ps longer, which would make
that step positive. The uic start (and with it the ss figures) must be
checked before the stage-3 cell is trimmed again. Raising the stage-3 cell by
about 1% would clear ff but raise the DNL at the 63 to 64 carry at tt above
1 LSB, because the first stage-3 unit still weighs about 2% more than the
third.

The doubt is settled. Started from a settled state (note on the dtc bench's
uic start), the bench gives at ss a range of 600.9 ps, an LSB of 2.356 ps, a
DNL of 0.64 LSB and a step of +0.64 LSB at the 191 to 192 carry, so the DTC
is monotonic at ss. At ff the step stays at -0.0065 LSB (6.6 fs).
