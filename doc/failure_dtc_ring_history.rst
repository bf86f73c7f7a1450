Calibration ring period moved with the code through its own history
=====================================================================

The calibration ring (``circuits/dtc_ring.sp``) closes the DTC into a pulse
ring. The DTC's rising output clears a latch, which drops ``dtc_in``, and a
chain of NOR stages that starts on that edge raises ``dtc_in`` again after a
fixed off time. So the period is T_fixed + d(c), and the DTC's reset edge stays
out of it as long as every stage of the DTC and of the chain is back at rest
before the next timed edge. Four things went wrong on the way there. The runs
below are hand runs and dtc bench runs of the schematic.

The DTC was not reset
---------------------

The first chain had six stages of 4 fF, an off time of about 280 ps at tt. The
DTC's delay at code 255 was 548.2 ps on the first edge, from rest, and 439.6 ps
on every later one, because stage 3 was still recharging its cells when the
next edge came. Eight stages of 12 fF (about 590 ps) left it 1.2 ps short, and
eight of 20 fF (about 820 ps) gave every edge the first edge's delay within
0.2 ps at tt, ss and ff. The chain now holds ``dtc_in`` low for about 1 ns at
tt.

The chain remembered how long it had rested
-------------------------------------------

With eight stages of 24 fF driven straight from the latch output q, the dtc
bench at tt printed ``cal_scale = 1.00557`` against the 0.5% row. The fixed
part of the period was 933.0 ps at code 0 and 935.2 ps at code 255. Two causes
gave about 1.1 ps each:

- At code 0 the chain has only about 200 ps between the latch setting and the
  next fire, and 24 fF behind one 3-fin pull-down did not fully discharge in
  that time. Stage 4 still held 32 mV, so the next pass ran faster.
- q fell 1.1 ps slower at code 255. q drove one input of every stage, and that
  input's PMOS sits at the supply end of the NOR's pull-up stack. While q is
  high the node between the two PMOS floats, and the charge that q's fall has
  to supply depends on how long it floated. Sixteen stages on q made it 3.1 ps.

There are now sixteen stages of 6.5 fF (9 fF for the first), so each clears
within the shortest DTC delay. Only the first stage (a NOR with both inputs on q) and
the latch load q. Stages 2 to 16 take their clearing input from qd, a buffer
behind q, whose own timing does not matter because it has settled before b1
falls. A first stage of 25 fF, tried to give qd more room, did not clear in
time at code 0 and cost 0.6 ps. The divider's flop toggles on fire, and its
switch gates made fire's edge alternate by 0.8 ps from one cycle to the next,
so the flop now takes its clock through a 1-fin inverter.

Kit cells made the loop's pre-roll four times slower
----------------------------------------------------

The first ring was built from kit cells (NOR2x1, INVx1, DFFHQNx1). Their
extracted netlists brought about 3,500 nodes into the IP, and the loop bench's
pre-roll on transistors at tt took 465 s where it had taken 109 s. The ring is
now drawn in our own devices, sized like the kit's x1 gates, and the loop
bench lists 2,129 nodes against 2,016 without it. The pre-roll took 122 s.

Two gates in the reference path moved the loop's edges
-------------------------------------------------------

The first reference path was two NOR gates (ref and cal, then that and the
ring's drive), which added 9.6 ps between refbuf and the DTC at tt. The loop
bench places its reference edges from a DTC run without the ring, so in its
run on transistors at tt (``build/dev/c15_loop_tt``, schematic) ref_d came
about 9 ps late: the largest phase error rose from 4.01 to 14.84 ps, the mean
from 1.16 to -8.04 ps, and the planted 20 ps lead read 12.73 ps. The reference
now passes through a 4-fin transmission gate that opens while cal is low, and
the ring drives ``dtc_in`` through a second one that opens while cal is high.

Result
------

The dtc bench runs the ring at codes 0 and 255 at every corner and holds
``cal_scale_error_pct`` under 0.5% (row ``dtc_ring_scale``). The figures below
come from ``signoff sim signoff/portem.toml dtc`` at each corner on the
schematic (runs ``build/dev/c15_tg_tt``, ``_ss`` and ``_ff``). The
quantisation is the gain's largest error from one count in each of the two
counts, over 1024 reference cycles with CAL_DIVIDE = 2.

======  =========  ============  ===========  ============  ===========
corner  cal_scale  T_fixed (ps)  cal_clk max  quantisation  CPU minutes
======  =========  ============  ===========  ============  ===========
tt      0.99987    1002.6        434.5 MHz    0.459%        3.0
ss      1.00025    1708.4        260.5 MHz    0.815%        4.5
ff      0.99960    595.4         714.7 MHz    0.266%        2.9
======  =========  ============  ===========  ============  ===========

The machine was loaded during these runs, and the same bench took 3.3, 2.9
and 2.2 CPU minutes in the runs just before the transmission gates went in
(``build/dev/c15_fin_*``), whose ring figures were within 0.04% of these.

With cal low the transmission gate adds 1.5 ps (tt), 2.0 ps (ss) and 1.1 ps
(ff) between ref and ``dtc_in``, and ``dtc_in`` rises in 6.7, 9.4 and 5.0 ps
(20 to 80%) behind the bench's kit inverter.

Hand runs that drop cal in the middle of the ring (tt and ff at code 0, ss at
code 255, schematic) show the ring stopping without a further edge, ``dtc_in``
following ref from the next reference edge and ``cal_clk`` holding its level.
At ss cal fell while a ring edge was inside the DTC, and that edge died inside
the DTC without reaching its output. The ring's supply carried 92 uA while it
ran at tt, and with cal low 20 nA at tt, 6 nA at ff and 0.44 uA at ss (125 C),
all of it leakage.

In the loop bench's run on transistors at tt with the ring in the IP (run
``build/dev/c15_loop_tg``, schematic) the largest phase error is 6.10 ps
(4.01 ps in the last CI run), the mean -1.37 ps (1.16 ps), the planted lead
reads 18.65 ps (20.74 ps), the count error is 0, the correction sign +1 and
the power 9.355 mW (9.356 mW). The remaining shift of about 2.5 ps is the
transmission gate and its load, which the bench's DTC run did not yet hold.

The loop bench's edges now pass the ring
----------------------------------------

The loop bench places its reference edges from its own DTC run, and that run
now holds the ring ahead of the DTC with cal low, as do the settling run, the
pump transfer run and the start state of the runs on transistors. The ring's
nodes start at rest, taken from the DTC run. ``dtc_ring`` is a cell of the
dtc, loop and model benches, so signoff supplies it and no deck includes
``circuits/dtc_ring.sp`` itself.

In the runs on transistors the co-simulated logic does not drive
``dtc_ring``. ``rtl/portem_cosim.sv`` passes its outputs in one vector whose
width the d_cosim and bridge cards in ``model/cosim.py`` and
``benches/cosim_smoke.sp`` repeat, so a bit for ``dtc_ring`` needs those cards
widened at the same time. Until then a source holds cal low through the
bench's 1 kOhm, which gives the same static level as the restoring inverter
would.

With the ring in its deck, the settling run at ff found no operating point
(run ``build/dev/c16_loop_ff``). Dynamic gmin stepping stopped at a singular
matrix at ``xdtc_ring.fireb``, true gmin and source stepping failed, and the
transient operating point ended with "timestep too small" after 738 s of
wall time. The ring's latch and divider can rest in either state, and
nothing in that deck chose one. The settling run now holds the ring at rest
(cal low, the divider with ``cal_clk`` low) while ngspice finds the operating
point, as the pump transfer run already did.

The figures below come from ``signoff sim signoff/portem.toml loop`` on the
schematic (runs ``build/dev/c16_loop_tt`` and ``c16_loop_ff2``), against the
last CI run.

=========================  ===================  ===================
figure                     tt (CI / new)        ff (CI / new)
=========================  ===================  ===================
lock_error_transistors_ps  4.01 / 4.51          4.17 / 4.06
mean_error_transistors_ps  1.16 / 1.35          -2.60 / -2.38
lead_error_ps              20.74 / 21.03        17.58 / 17.85
count_error                0 / 0                0 / 0
correction_sign            1 / 1                1 / 1
lead_charge_fc             -0.374 / -0.378      -0.217 / -0.225
power_mw                   9.356 / 9.356        10.509 / 10.509
dtc_lsb_ps                 1.5482 / 1.5483      1.0143 / 1.0143
pump_gain_ua               17.549 / 17.562      11.311 / 11.322
pump_offset_ps             10.442 / 11.197      11.511 / 12.176
pump_delay_ps              32.81 / 32.98        27.50 / 27.65
reset_pulse_ps             53.89 / 53.93        40.44 / 40.47
initial_error_ps           72.54 / 72.18        70.61 / 70.49
settle_error_ps            3.580 / 3.755        4.702 / 4.898
settle_mean_ps             2.194 / 2.977        2.940 / 3.705
settle_spread_ps           3.984 / 3.956        4.796 / 4.769
settle_drift_ps            2.728 / 2.617        6.314 / 6.190
step_error_pct             4.33 / 4.42          3.35 / 3.48
cpu_minutes                18.5 / 28.0          19.6 / 27.0
=========================  ===================  ===================

Every row of the loop bench was met at both corners. The lead now reads
within 0.3 ps of CI's and the largest phase error within 0.5 ps. The pump's
zero-charge offset rose by 0.7 ps and the settling run's mean by 0.8 ps,
since ref_d's edge now comes through the pass gate. The tt run was made
before the settling run held the ring at rest, and it found its operating
point without that. The dtc and model benches were not rerun with dtc_ring
as a listed cell.

