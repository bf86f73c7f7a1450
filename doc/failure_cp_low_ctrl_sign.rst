Lead-cycle charge of the wrong sign at low ctrl
===============================================

The loop bench's ten cycles on transistors move one reference edge 20 ps
early and compare the net charge into the loop filter in that cycle with the
median of the cycles before it. The charge in a cycle is the current through
the filter resistor, integrated from a quarter period before the ref_d edge to
three quarters after it, plus C2 times the change of ctrl over the same window.
Because the ring's gain is negative, a leading reference must pull charge out
of ctrl, and the correction should come out negative.

Before the loop-gain trim (pump near 40 uA, ctrl near 0.343 V, 4-fin preset
switch) the correction was -0.73 fC at tt, -0.62 fC at ss and -0.42 fC at ff.
With the trimmed pump, vmid at its low level and the 40-fin preset switch it
turned positive at tt and ss:

======  ====  ========  ===============  ================  ===============
Corner  icp   ctrl (V)  Lead error (ps)  Lock charge (fC)  Correction (fC)
======  ====  ========  ===============  ================  ===============
tt      6     0.298     22.2             -0.52             +0.908
ss      12    0.284     18.8             -0.10             +0.277
ff      1     0.313     18.0             +0.71             -1.266
======  ====  ========  ===============  ================  ===============

Pump alone
----------

We ran the detector, pump, bias block and filter alone at tt with the failing
settings (icp 6, ctrl held at 0.298 V by the filter, 40-fin preset switch).
ref_d and fb come through 100 Ohm with 60 ps edges, and the bias block gets
its own copy of the reference 200 ps ahead of ref_d, so its switched
capacitors run as in the loop. The charge is read from a meter in the pump
output over the loop bench's window (tools/cp_lead_charge.py, about 1.6 CPU
minutes a run).

==================================  ==============  ==============  ==============  ===============
Setting                             Static          Lead 10 ps      Lead 20 ps      fb leads 10 ps
==================================  ==============  ==============  ==============  ===============
icp 6, ctrl 0.298 V, 40 fins        +0.103          -0.193          -0.381          +0.202
icp 11, ctrl 0.343 V, 4 fins        +0.041          -0.394          -0.779          +0.411
==================================  ==============  ==============  ==============  ===============

Every figure is in fC, and the lead columns are against the static charge. The pump has the right sign
and is linear at the failing point, with 19 uA at icp 6 and 39 uA at icp 11.
The candidates in the pump and bias were ruled out by the first run:

* The up leg keeps its compliance. ncom stays above 0.268 V, and the charge
  doubles from 10 ps to 20 ps.
* The replica amplifier holds idle at 0.303 V, 5 mV above ctrl, so the idle
  leg does not dump charge into ctrl when the legs swap.
* The static charge is 0.10 fC at the failing point against 0.04 fC at the
  old settings (5 ps of offset at 19 uA). Whatever share of it the 40-fin
  preset switch adds, it cannot turn a 0.38 fC correction.
* The switched capacitors of the bias block run in the deck, and the charge
  of the cycles without a lead agrees within 0.001 fC.

Because the pump alone was right at the failing point, we did not split code,
ctrl and switch size one at a time.

Cause
-----

ctrl drives the gate of the ring's 850-fin header, and the ring's ripple
reaches ctrl through that gate. On the stored tt waves it repeats three times
a ring period (57.6 ps at tt) and is 0.19 mV peak to peak (0.16 mV at ss and
0.23 mV at ff), which is about 0.8 fC on the 4 pF of C2. The bench samples ctrl at two instants, so each end of the window can be
off by up to 0.4 fC.

In lock, ref_d is tied to the divider edge, so both ends of the window fall
at the same ring phase in every cycle. The error is then the same in each
cycle and cancels against the median (the spread is 0.026 fC at tt). The
planted lead moves the window 20 ps against the ring, about a third of a
ripple period, and both ends then sample the ripple at another phase. Near
40 uA the true correction (about 0.8 fC) was larger than this error, while
at 19 uA (0.4 fC at tt) it is not. The steady -0.52 fC per cycle at tt was the
same artifact.

Fix
---

The bench now takes ctrl at each end of the window as its mean over one ring
period (the pre-roll's period) centred on that end, in cycle_charges of
benches/loop.py. One ring period holds exactly three ripple periods, so the
ripple averages out at any phase. We replayed the stored ten-cycle waves of the three corners
through the old and new charge (tools/loop_lead_replay.py):

======  ==================  ==================  ====================  ====================
Corner  Point baseline      Point correction    Ring-mean baseline    Ring-mean correction
======  ==================  ==================  ====================  ====================
tt      -0.524 fC           +0.908 fC           +0.087 fC             -0.369 fC
ss      -0.102 fC           +0.277 fC           +0.299 fC             -0.738 fC
ff      +0.706 fC           -1.266 fC           +0.170 fC             -0.288 fC
======  ==================  ==================  ====================  ====================

The sign is right at every corner. The ring-mean baseline at tt (+0.087 fC)
agrees with the pump-alone static charge (+0.103 fC), and the tt correction
with the pump-alone figure scaled to 22.2 ps (-0.42 fC). The circuits are
unchanged.

The replay reads the waves of runs made before the change. A fresh loop bench
run at each corner (about 34 CPU minutes each) should confirm the new
correction_sign and lead_charge_fc.
