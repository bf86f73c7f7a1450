Paused channels near the spur row at ss
=======================================

Symptom
-------

With the LMS paused within 2^-6 of an integer, the model bench misses the
-35 dBc spur row at every corner: -29.74 dBc at tt, -33.75 dBc at ss and
-32.36 dBc at ff (build/dev/m16b_tt, _ss and _ff, model). The worst
channels are at 2^-7, which the LMS ran before, reading -41.5 to -57.7 dBc
then. Nearly every paused channel reads 3 to 10 dB above the 20 log10(e)
that its own gain error e would give. The table below is the ss run
without the pump transfer, and the run with it read the same to 0.2 dB.

.. list-table:: Paused channels at ss (model bench, build/dev/m16_ss, model, pump from the DC deck)
   :header-rows: 1

   * - channel
     - gain error
     - 20 log10(e)
     - spur read
   * - 18 + 512/65536
     - +0.976%
     - -40.2 dBc
     - -33.76 dBc
   * - 28 + 512/65536
     - -0.519%
     - -45.7 dBc
     - -41.68 dBc
   * - 18 + 8/65536
     - +0.743%
     - -42.6 dBc
     - -35.26 dBc
   * - 28 + 8/65536
     - -1.055%
     - -39.5 dBc
     - -38.28 dBc
   * - 18 + 65535/65536
     - +0.986%
     - -40.1 dBc
     - -38.66 dBc
   * - 28 + 65535/65536
     - -0.514%
     - -45.8 dBc
     - -35.87 dBc

The gain errors are those of the foreground measurement (CAL_GAIN with bit
16 set on every channel), inside the 1.5% that the measurement aims at. At
tt they are all positive, +1.05 to +1.50%, and 28 + 2^-7 reads -29.74 dBc
with +1.495%, 6.8 dB above its 20 log10(e).

Cause
-----

Not settled. A paused channel runs the measured gain with binary stage
weights, so the worst seed's stage mismatch stays in its codes, while the
LMS channels learn a weight per stage. The largest paused spurs are at
N = 18, where a time error reads largest against the ring's period. We
expect the mismatch that one gain leaves (the DTC's
fundamental_one_gain in model/dtc_mismatch.py) to be the rest of the tone,
but it was not printed in this run and has not been checked.

Fix
---

None yet. The pause width is the logic's (rtl/lms.sv, 2^-6 since the
failure note on the LMS's near-integer walk). Two ways are open: the LMS
could keep learning the stage weights on a paused channel and hold only the
common gain, or the foreground measurement could give the stage weights as
well. The row is not eased, and the model bench fails spur_dbc at tt, ss and ff
until one of these is in.
