Ring runs that kick the header filter at their start
====================================================

The ring bench and the model's ring sweep feed the vco from the bias block,
as the IP does, with nothing holding the header filter's gate (``hold``). The
filter settles over microseconds, so every run starts the bias block and the
filter from their settled state as initial conditions. The first version of
the sweep (commit 2e33754) started the ring itself from rest in the same run,
and two things went wrong.

First, the bias block started from an operating point in which a resistor
stands for the switched capacitors. Its loop then took 8 to 10 reference
periods to reach its clocked steady state, and ivco's mean moved by 1.3 mV
over the 21 ns of a sweep at tt. Through the 80 kOhm filter that moved hold
by 12 uV, about 0.02% of ring current.

Second, and much larger, the ring stands still in the operating point, so
vring sits at vdd there. When the ring starts, vring falls to its running
level (0.49 V at tt, band 0, ctrl 0.25 V) and the gate-drain capacitance of
the header's legs pulls hold down with it, by 0.87 mV or 0.42% of vring's
fall. That is 1.7% of the ring's fixed current, and the 2.4 us filter keeps
it for the whole run. Band 0 at ctrl 0.25 V read 5.356 GHz against 5.325 GHz
once the kick was taken out (0.55% high), and every band moved alike.

Both came from hand runs of the sweep at tt on the first-cut circuit
(``build/dev/h_tt``, one control voltage, every band). The figures below give
hold's largest departure from its settled level over the reads.

.. list-table::
   :header-rows: 1

   * - start
     - hold's departure
     - hold's drift over the sweep
     - ivco's drift
   * - bias from its operating point, ring from rest
     - -870 uV
     - 11.6 uV
     - 1330 uV
   * - bias from its clocked state, ring from rest
     - -870 uV
     - 8.2 uV
     - 3.5 uV
   * - as above, main run from the probe's ring state, hold at its settled level
     - -50 uV
     - 0.9 uV
     - 0.9 uV
   * - as above, hold set off by the probe's ripple at that instant
     - 1.6 uV
     - 0.6 uV
     - 0.9 uV

The sweep now takes the bias block's nodes from one clocked run of the
nominal block at each corner, read at the reference phase at which the ring
runs start. An offset, a seed or an extra ivco moves that state by what it
moves the operating point. Each control voltage then gets two runs. A probe
starts the ring from rest for about 2 ns, with hold raised by the kick that a
probe of band 8 measured at that corner. The main run starts from the probe's
last ring node voltages, so vring is already running, and hold starts at its
settled level plus the ripple that the probe showed at that instant (hold
follows vring's ripple by the same 0.4%, about 50 uV). The ring bench prints
hold's departure and the drifts of hold and ivco, turns the largest into a
frequency through the header's gm/ID, and fails above 100 ppm.

At ff the probe's operating point failed with only one ring node held (band
0, ctrl 0.36 V and above, "Transient op failed"), as the ring bench's start
once did (failure note on the ring bench without an operating point at ff).
Holding vring and all three ring nodes in the operating point, as the loop
bench's ring runs do, converges there.
