Loop bench over its CPU budget: the bias block settled three times
===================================================================

The loop bench may take 30 CPU minutes a corner. With the loop-gain trim it
took 31.0, 29.6 and 33.0 CPU minutes at tt, ss and ff on a loaded machine.
Each ngspice run is single-threaded and prints its wall time, so the split
below is the wall time of each run (ss, same run). The settling run overlaps
the pre-roll, the ten cycles on transistors and the run after them.

==============================================  ========  =====================================
Run                                             Wall (s)  What it gives
==============================================  ========  =====================================
bias block, 62 periods at icp 8                 209       state for the ring runs
ring at vmid, four bands (binary search)        94        band
ring fit, five control voltages                 102       tuning cubic, preset ctrl
ring and divider at vmid                        34        ring's state for the ten cycles
bias block, 62 periods at the trimmed icp       108       state for every later run
DTC at codes 0 and 255 (side by side)           12, 17    delay and LSB, DTC state
pre-roll, one segment                           96        ring period, divider phase
bias block again, at the ten cycles' phase      124       bias state at that phase
ten cycles on transistors                       443       count, correction, power, lock
settling run                                    768       settling error, model agreement
==============================================  ========  =====================================

The bias block ran three times for 62 reference periods, 441 s of the
2008 s. Two of these runs were not needed:

* The icp code moves only the pump's share of the bias block (the scaling
  legs and the pump reference), which settles within nanoseconds, while the
  switched-capacitor ring loop that needs the 62 periods does not see it.
* The run at the ten cycles' reference phase is the same deck as the run at
  the trimmed code, with another stop time, so its state lies on that run's
  own waves.

Fix
---

The first bias run is unchanged. At a new icp code the bench goes on from
its state for 8 more periods. The ten cycles take their bias state from the
last run's waves at the phase of their first reference edge (0.3 to 4.3 ns),
and one reference period earlier where that time falls after the run's end,
since the settled bias block repeats every reference period. Against a
fresh 62-period run at icp 12 (ss), the 8-period run on from icp 8 ends
within 0.004 mV on every node of the reference buffer, bias block and pump,
and it took 0.28 CPU minutes against about 1.8.

A first version ran each bias run 0.9 ns longer and read the settled state
between time points. The state moved by under 0.1 uV, and yet the ring deck
of band 7 at ff lost its operating point ("trouble with node xdivider.qx")
where the same deck had found it before. The runs therefore stop where they
did, and the ring decks are again the same as before, character for
character. Note that this operating point hangs on a hair, and any change of
the bias block may meet it again.

Looked at and left
------------------

* Ring runs. The bias-fed ring started from its kick is still 0.1 to 0.6%
  off its period between 1 and 2 ns, and within 0.06% only after 2 ns, so
  the ring runs keep their 4 ns and the second half that they measure.
* Settling run. Stopping after 80 rather than 81 reference edges saved one
  cycle (1.2%), but the last 64 cycles then took in cycle 16, still in the
  step, and settle_error_ps rose from 4.33 to 4.68 ps at ss. The run keeps
  its 81 edges.
* Pre-roll and ten cycles. The pre-roll's drift test and the planted lead
  need their lengths, and a shorter pre-roll would leave the ring's period
  less settled when the ten cycles start.

The pump transfer run that the model now takes its pump from costs about
1.1 CPU minutes and runs beside the settling run.
