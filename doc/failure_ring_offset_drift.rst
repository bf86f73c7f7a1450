Ring sweep under the offset stopped on its drift check
=====================================================

The logic bench's end-band cases (design review R42) take the ring tuning
from a full ring bench run with 15 mV on every pair that carries ivco, in
the direction that hurts at that corner (``PORTEM_RING_OFFSET=+1`` at ff and
``-1`` at ss). Both runs stopped on the bench's drift check. Over the
sweep's main runs (11 ns at ff, 24 ns at ss) ivco moved by 43 uV at ff and
16 uV at ss, which the header's gm/ID turns into 473 and 104 ppm of ring
current against the limit of 100 ppm. Hold moved by under 1.5 uV in both.

Cause
-----

Every ring run starts the bias block from a settled state. For the nominal
block that state comes from a clocked run of the block itself. A run with
an offset or a seed took the nominal clocked state and moved each node by
what the offset moved the block's operating point, in which a resistor
stands for the switched capacitors. The resistor is matched to the nominal
block only, and with the offset on the amplifier's input and on Nivco it
does not move x and the gate exactly as the clocked capacitors do. The
bias loop then spent the whole sweep settling from that estimate, and ivco
followed it. A run of one band is too short to show this, which is why the
nominal bench's offset and seed cases never tripped the check.

Fix
---

``ring.condition(..., settled=True)`` runs the shifted block clocked, from
the estimate above, until two windows of five reference cycles agree
within 2 uV on the gate (the same criterion as the nominal calibration),
and starts the ring runs from its end. The header's filter nodes still come
from the operating point, as for every other condition. The ring bench asks
for this on its main feed, so it costs one clocked run under an offset and
nothing in the nominal bench. The limit is unchanged.

.. list-table:: Offset sweeps, ring bench (schematic)
   :header-rows: 1

   * - corner and offset
     - start
     - ivco drift
     - start drift
     - fmin and fmax
   * - ff, +1
     - estimate
     - -43.3 uV
     - 473 ppm, fails
     - 4.1434 and 14.8073 GHz
   * - ff, +1
     - own clocked run (20 cycles)
     - -5.1 uV
     - 55.8 ppm
     - 4.1434 and 14.8073 GHz
   * - ss, -1
     - estimate
     - 15.6 uV
     - 104 ppm, fails
     - 2.4266 and 7.5846 GHz
   * - ss, -1
     - own clocked run (25 cycles)
     - -4.1 uV
     - 27.3 ppm
     - 2.4266 and 7.5846 GHz

The rows with the own clocked run come from ``PORTEM_RING_OFFSET=+1 signoff
sim signoff/portem.toml ring --corner ff --out build/edge_ring_ff_1`` and the
same with ``-1`` at ss (``build/edge_ring_ss_-1``), the folders that ``make
edge_rings`` reads. The failing rows are runs of the same commands on commit
27c7473. The frequencies did not move in the fourth digit, so the tuning
tables that the logic bench reads are the same either way, and only the
check now passes.

With the later steps of 4 ps in the probes and 3 ps in the main runs
(failure note on the ring bench's CPU share), the same sweeps gave 40.8 ppm
at ff (fmin 4.1422 GHz, fmax 14.7918 GHz, ``build/dev/ring2_edge_ff_1``) and
21.1 ppm at ss (fmin 2.4264 GHz, fmax 7.5796 GHz,
``build/dev/ring2_edge_ss_-1``).
