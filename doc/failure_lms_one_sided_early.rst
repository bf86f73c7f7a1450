LMS stopping on a one-sided early bit
=====================================

The LMS learns the DTC's stage weights from ``early``, the sampler's decision
whether the divider edge came before the delayed reference. Sign-sign LMS only
moves a weight while early still depends on the residue, so the sampler must
decide close to the loop's own zero.

Cause
-----

The model bench's blocks put the sampler's threshold several ps to one side
of the loop's zero. The detector's sampler offset is -6.08 ps at ss, and the
pump's mismatch of -1.76% against a reset pulse of 78.3 ps leaves a static
phase error of +1.41 ps (the mean phase error of the cold start's last 8192
cycles). Together they are about 7.5 ps. A gain error g leaves a sawtooth of
half-span g T / 2 (T = 171.7 ps at N = 23 + 19661/65536), and the
requantisation adds about one LSB. Once the two together no longer reach the
threshold, early is one-sided and the weights stop. At ss that is
(7.5 - 2.4) x 2 / 171.7, or 5.9%.

The cold starts below were rerun on the saved inputs of the model bench (the
edge parameters of its last runs at each corner, which give back the bench's
printed figures exactly) with the logic before this change.

================================================  =======  =======  =======
cold start, N = 23 + 19661/65536, 200 us          tt       ss       ff
================================================  =======  =======  =======
gain error                                        +3.23%   +6.64%   -2.25%
cal_fail                                          set      set      set
gain error, sampler offset and mismatch set to 0           -1.66%
================================================  =======  =======  =======

The last row shows a second, smaller cause. With the offset removed the
weights of stages 0 to 2 still drifted to 0.67 of their single-bit delays,
because at this fraction the residue visits only ten values at a time. Ten
times 19661 is three times 65536 plus 2, so the ten values move by 2/65536
every ten edges and take 131 us to sweep the interval between them. The old
logic updated on every edge in the same order of ten, and its per-stage
weights settled 1.66% off the gain. A step of a quarter (mu = 10) still left
-1.14%.

Fix
---

The LMS learns a signed offset O and the modulator lifts each wanted delay by
abs(O) x (u_k + 1 - u_(k-1)), with u a random bit from the dither's LFSR. The
loop settles on the mean lift, so on the codes lifted by 2 the sampler's
threshold moves by +abs(O) against the loop's zero and on those lifted by 0 by
-abs(O). The LMS updates only on the codes whose threshold O moves onto the
zero, and O steps until early is high on half of them. The register map gives
the steps and limits.

A first cut lifted every other edge by 2 abs(O). At this fraction every other
edge sees only five of the ten residues, and the per-stage weights drifted
further: +2.01% at ss with the scale learning beside the stages, +1.09% with
the stages alone, and stage 2 ended at 0.36 of its single-bit delay. The random
lift has no such pattern. It is a first difference, so it carries little power
inside the loop's bandwidth.

===============================================  =======  =======  =======
cold start, after the fix                        tt       ss       ff
===============================================  =======  =======  =======
gain error                                       +0.22%   +0.09%   +0.76%
cal_fail                                         clear    clear    clear
gain error, sampler offset and mismatch set to 0          -0.38%
spur before                                      -53.1    -52.5    -56.1 dBc
spur after                                       -54.1    -48.5    -50.6 dBc
output time error, rms, before                   0.22     0.20     0.15 ps
output time error, rms, after                    0.34     0.44     0.30 ps
===============================================  =======  =======  =======

The output time error is the ring's phase at the reference edges over the
last 8192 cycles, detrended, in a model without device noise. The lift adds
about 0.39 ps rms to it at ss (0.26 ps at tt and ff), which the jitter
estimate's residue line does not carry yet.

At ff the gain error is the largest. There stages 0 to 3 end 10 to 40% above
their single-bit delays, because the low codes of the ff DTC do not add up
as stages, and the least-squares slope over the last 4096 cycles reads +0.76%
(+0.58% over the last 16384).

The logic bench holds the case: the ss ring with a DTC of 2.37 ps LSB, a
sampler offset of -6 ps and a pump mismatch of -1.8% reads +6.83% with
cal_fail on the old logic and +0.01% on the new one. The 12 ps offset of S1
now calibrates (+0.66% after 100 us) instead of raising cal_fail, and a 40 ps
offset, beyond the lift's 16 LSB, raises cal_fail.
