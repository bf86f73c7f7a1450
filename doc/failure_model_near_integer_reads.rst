Failure: the edge model's figures near an integer
=================================================

Symptom
-------

Three readings of model/edge.py broke on channels near an integer (design
review R49):

- The gain fit raised at 18 + 65535/65536, because over its 4096 cycles
  the residue spans 1/16 of a period against the fit's floor of 1/4.
- The ratio that the divider ran, read from the ring's phase and rounded to
  1/65536, could come out as 19 at 18 + 65535/65536. The residue helper
  then saw moduli of N - 1 and N and raised.
- The spur analysis started at bin 8 of an 8192-cycle window (244 kHz), so
  the 30.5 kHz tone of a channel 2^-13 from an integer was never read.
  With the window at 25600 cycles and the floor at bin 2, the flat-top
  window still read a sawtooth at 2^-13 up to 1.7 dB high, because its main
  lobe is ten bins wide and the sawtooth's harmonics lie three bins apart.

Cause
-----

The checks were written for the LMS channel, whose residue sweeps a whole
period every few cycles and whose first tone lies at 75 MHz.

Fix
---

- Where the residue spans too little, the gain is taken from the stage
  weights and the gain word read from the logic's registers
  (edge.weights_gain). On the CI records of bb3afff it agrees with the fit
  within 0.15% where both can be read (model document, Gain from the stage
  weights).
- A ratio read within 16/65536 of the written one is taken as the written
  one, and the residue helper accepts two neighbouring moduli from N - 1 to
  N + 1.
- The spur is read with a Hann window on a grid eight times finer than the
  bins, from bin 2 (19.5 kHz) of a 102.4 us window. A sawtooth of 1% gain
  error at 2^-13 now reads -40.0 dBc within 0.1 dB wherever it starts
  (tests/test_edge_channels.py).

With the floor at bin 2, the LMS channel's slow wander, which lies mostly
under 20 kHz and moves with the window, leaked into bin 2 and read -37.6
dBc at ff against -55.1 dBc before. Only peaks of the spectrum are counted
now, so a flank from below the floor is not read as a tone.

The tone of 1 - 2^-16 lies at 3.8 kHz and needs a window of 262 us to be
read. The bench instead takes 20 log10(e) of that channel's gain error
where it is larger than what the window reads.
