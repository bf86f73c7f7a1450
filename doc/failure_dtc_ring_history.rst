Calibration ring period moved with the code through its own history
=====================================================================

The calibration ring (``circuits/dtc_ring.sp``) closes the DTC into a pulse
ring. The DTC's rising output clears a latch, which drops ``dtc_in``, and a
chain of NOR stages that starts on that edge raises ``dtc_in`` again after a
fixed off time. So the period is T_fixed + d(c), and the DTC's reset edge stays
out of it as long as every stage of the DTC and of the chain is back at rest
before the next timed edge. Three things went wrong on the way there. The runs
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

The stages now have 6.5 fF each and are twice as many, so each clears within
the shortest DTC delay. Only the first stage (a NOR with both inputs on q) and
the latch load q. Stages 2 to 16 take their clearing input from qd, a buffer
behind q, whose own timing does not matter because it has settled before b1
falls. A first stage of 25 fF, tried to give qd more room, did not clear in
time at code 0 and cost 0.6 ps. The divider's flop toggles on fire, and its
switch gates made fire's edge alternate by 0.8 ps from one cycle to the next,
so the flop now takes its clock through a 1-fin inverter.

Kit cells made the loop bench four times slower
-----------------------------------------------

The first ring was built from kit cells (NOR2x1, INVx1, DFFHQNx1). Their
extracted netlists brought about 3,500 nodes into the IP, and the loop bench's
pre-roll on transistors at tt took 465 s where it had taken 109 s. The ring is
now drawn in our own devices, sized like the kit's x1 gates, and adds about 200
nodes.

Result
------

The dtc bench runs the ring at codes 0 and 255 at every corner and holds
``cal_scale_error_pct`` under 0.5% (row ``dtc_ring_scale``). The figures below
come from ``signoff sim signoff/portem.toml dtc`` at each corner on the
schematic (runs ``build/dev/c15_fin_tt``, ``_ss`` and ``_ff``). The
quantisation is the gain's largest error from one count in each of the two
counts, over 1024 reference cycles with CAL_DIVIDE = 2.

======  =========  ============  ===========  ==============  ===========
corner  cal_scale  T_fixed (ps)  cal_clk max  quantisation    CPU minutes
======  =========  ============  ===========  ==============  ===========
tt      0.99989    999.9         435.5 MHz    0.457%          3.3
ss      1.00020    1704.6        261.0 MHz    0.813%          2.9
ff      0.99950    593.4         716.9 MHz    0.264%          2.2
======  =========  ============  ===========  ==============  ===========

With cal low the pass gates add 9.6 ps (tt), 12.9 ps (ss) and 7.5 ps (ff)
between ref and ``dtc_in``, and ``dtc_in`` rises in 6.1, 8.7 and 4.5 ps (20 to
80%). A hand run at tt that drops cal in the middle of a ring cycle shows the
ring stopping without a further edge, ``dtc_in`` following ref from the next
reference edge and ``cal_clk`` holding its level. The ring's supply then
carries 20 nA with ref at rest and 0.3 uA with ref running, which is the pass
gates' own switching.
