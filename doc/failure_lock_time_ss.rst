Cold start at ss over 15 us
===========================

The specification counts lock time from enable, band search included, to the
end of the first 64 reference cycles whose mean phase error is under 20 ps.
The model bench takes it from one cold start at N = 23 + 19661/65536 on the
blocks measured at its corner, and at ss it read 18.9 us.

Cause
-----

The loop itself locks early at ss. What keeps the phase error high is the
DTC's gain. gain_init assumes the nominal LSB of 1.55 ps, and the ss DTC's
LSB is 2.39 ps, so every code delays 1.53 times what the modulator wants. The
residue's sawtooth is then not cancelled but overturned, and the mean phase
error stays near 27 ps until the LMS has cut the gain error to about a third.
At tt and ff the DTC's gain starts within about 35%, and the 20 ps window
follows the release within 0.3 us.

The phases below are read from the sequencer state in the cold start's record
(status polled every 256 ns) on the saved ss inputs of the model bench.

======================================  ===============  ===============
phase                                   before           after
======================================  ===============  ===============
bias wait                               0.26 to 1.29 us  0.26 to 1.29 us
band search                             1.29 to 4.10 us  1.29 to 4.10 us
trim                                    4.10 to 11.27    4.10 to 9.48
acquire                                 11.27 to 11.78   9.48 to 9.99
lock wait (four windows of 64)          11.78 to 12.81   9.99 to 11.01
LMS: mean only                          12.81 to 16.9    11.01 to 12.0
mean phase error under 20 ps            18.87 us         12.80 us
======================================  ===============  ===============

Two parts of the sequence were longer than they need be.

* The trim waited trim_wait (250 cycles) before its first count, although
  preset had held ctrl at vmid low since reset, and waited trim_wait again
  after it to bring ctrl back to vmid low before the release. The lock point
  lies anywhere in the window, so that return bought nothing.
* The LMS spent its first 1024 updates (4.1 us) on the running mean of early
  alone before any weight moved.

Fix
---

The trim now counts at vmid low 16 cycles after the search, steps to vmid
high, waits trim_wait and counts again, and the loop is released from vmid
high as soon as icp is chosen. The trim takes trim_wait + 1060 cycles instead
of 3 x trim_wait + 1027. The LMS's warm-up is 64 learning updates, about
1 us on the quarter of the edges that it learns on (see the failure note on
the one-sided early bit), and its scale step moves each weight by 2^-mu of its
binary value on those edges.

===========================================  =======  =======  =======
lock time, saved inputs of the model bench   tt       ss       ff
===========================================  =======  =======  =======
before                                       11.7 us  18.9 us  11.5 us
after                                        10.0 us  12.8 us  10.1 us
===========================================  =======  =======  =======

Every acquisition case of the logic bench still locks with the band and icp
that the counts call for, and a case at ss on a 2.37 ps DTC LSB, with the
detector's offset and the pump's mismatch, checks the lock time against
15 us.
