First divider cell divided by one below its rated speed
========================================================

The first closed loop on transistors at tt gave a divider output every 1.9 ns
instead of every 4 ns. The first 2/3 cell followed the ring at about 5.7 GHz
even though the mmd bench had counted every ratio right from 10.8 to 18.9 GHz.

In both TSPC flops of ``div23_tspc`` the clocked PMOS sat next to vdd, with the
data PMOS (qb and hb, or q and modin) between it and the stage output. While
the clock was high, qb fell, its PMOS turned on and shared the charge of the
node between the two devices onto the output, which then sat at 0.28 V. The
next stage's NMOS conducted weakly and discharged its precharged node over the
90 to 110 ps of a slow clock's high phase, so the flop toggled on every edge.
At the bench's frequencies the high phase was too short for that discharge.

The clocked PMOS now sits next to the output and the data PMOS next to vdd, so
nothing shares charge onto the output while the clock is high. A run of the
loop's first 6 ns on transistors at tt then showed the first cell dividing by 2
and 3 (periods of 351 and 523 ps on a 174 ps clock). The mmd bench now also
walks every ratio at the ring's lowest frequency and 0.9 times it
(``low_errors``, the project's row divider_low), since the cell had only been
checked above the ring's range.
