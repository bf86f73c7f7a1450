Loop model
==========

The model turns block measurements at one corner into the loop's bandwidth,
phase margin and jitter. The linear part is in model/loop.py and the noise
in model/noise.py. The model bench (benches/model.py) measures the blocks,
runs these at its corner, and runs the edge-by-edge loop with the logic
under cocotb (model/edge.py) for lock time, LMS, spur and monitor. The loop
bench runs the same edge-by-edge loop, with an ideal modulator, for its
phase step.

Linear loop
-----------

The ring's gain comes from its fractional gain kf (1/V), measured on the
ring bench's curves. kf is negative because the ring slows as ctrl rises::

    Kvco = 2 pi kf f0                                       (rad/s/V)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    G(s) = Icp Z(s) abs(Kvco) / (2 pi N s)
    H(s) = G / (1 + G)

The pump runs the right way for the negative gain (up sinks), so the loop
uses abs(Kvco). The bandwidth is the first frequency above the peaking where
abs(H) falls through 1/sqrt(2), and the phase margin is 180 degrees plus the
phase of G where abs(G) = 1. Between the zero and the pole the crossover is
Icp R abs(kf) fref / 2 pi, so N drops out, and the closed-loop bandwidth is
about 1.55 times the crossover with this filter.

We leave out a sampling delay of half a reference period. The pump delivers
its charge as a pulse at each reference edge and holds nothing, so the
sampled loop has no hold delay, and the continuous model is close while the
crossover stays under a tenth of fref. The detector's own delay (its reset
pulse, tens of ps) is kept as a pure delay, and costs well under 0.1 degree.

.. list-table:: Filter and pump (nominal, scaled by res_scale and cap_scale)
   :header-rows: 1

   * - quantity
     - value
   * - R
     - 3 kOhm
   * - C1, C2
     - 50 pF, 4 pF
   * - zero, pole
     - 1.06 MHz, 14.3 MHz
   * - Icp(icp)
     - 6.4 uA x 1.15^icp x (vdd / 0.7) / res_scale

Loop-gain trim on the measured curves
-------------------------------------

Each band's frequency against ctrl is a cubic through the four points of
model/ring.py's sweep in the window (0.25 to 0.42 V). The sweep feeds the
ring from the bias block, as the IP does, so ivco is C V fref at the
corner's supply. Two more sweeps can give the end bands with the coarse
step set, band 0 stepped down and band 15 stepped up, over the same four
points. Each runs only when the search below keeps a band within one of
its end band on some channel (see Block measurements). For every integer
channel N = 18 to 28 the model does what the
logic does:

1. A binary search of the band at v_low (0.30 V x vdd / 0.7), counting the
   divider over 128 reference cycles, then a count of the band above. The
   band whose count is nearer 128 is kept. A search that ends on band 0
   also counts band 0 stepped down, one that ends on band 15 counts band 15
   stepped up, and the nearer count is kept with its step.
2. Two counts of 512 reference cycles at v_low and v_high (0.38 V x vdd /
   0.7), floored to whole divider edges. D is their difference and Cmean
   their mean, and one count is 1/D of the measured gain.
3. The icp code whose 1.15^icp x D is nearest K x Cmean on a log scale, with
   K = trim_target / 256 = 0.3515625. This aims at Icp R abs(kf) = 0.085 V.
4. The ctrl where the band runs at N fref, and the local kf there, which
   sets the loop's real gain.

Where the edge model has run the channel's cold start with the logic, its
band, step and icp replace steps 1 to 3, and the bench prints "(logic)" or
"(rule)" beside each channel. The edge model carries the stepped curves
too, and the cold start reads the step back from the settings register. Icp is the pump bench's mean of up and dn at
the chosen code, interpolated to the lock point's ctrl. A channel whose band
cannot reach N fref inside the window fails the bench.

As an example at tt, N = 23 keeps band 6 with counts 519 and 455, so
D = 64 and K Cmean / D = 2.14, which is nearest 1.15^5 on a log scale, and
the logic's cold start chose code 5 as well. The loop locks at 0.308 V where
kf is -1.77 /V, 7% above the measured 1.64 /V, and with the pump bench's
current at code 5 the product comes to 0.087 V, a bandwidth of 5.07 MHz
with 59.1 degrees of margin.

Channels and the coarse step
----------------------------

The table below gives every channel as the logic chose it in the model
bench runs of this branch (``signoff sim`` at each corner, schematic of the
ring-path circuit with the 200 uA diode, model). 

At ff the search ends on band 0 for N = 18 to 24 and keeps band 0 stepped
down for N = 18 to 21. The stepped curve is steeper (kf -3.86 /V over the
window against -2.97 /V unstepped), so these channels lock at 0.307 to
0.344 V, well inside the window, and the trim takes icp 0, the lowest code.
Their products come to 0.104 to 0.108 V, under the 0.11 V row with about
2% to spare, and the trim can go no lower at ff. In the README's landing,
without the step, N = 18 locked at 0.408 V with kf -2.17 /V and a product
of 0.063 V. With the step every channel at ff lies between 0.094 and
0.108 V.

At ss N = 28 (7.0 GHz) has no figures. The search ends between band 14,
which runs at 6.989 GHz at the window's top (0.25 V), and band 15, which
reaches 7.0 GHz near 0.33 V. At vmid low both counts miss the target by
the same amount, and band_search keeps the lower band on a tie, so the
logic keeps band 14 and the edge model's loop locks at 0.248 V, 2 mV
outside the window. The model refuses a lock point outside the window, so
the bench gives no bandwidth, margin or product at ss. The other ten
channels at ss lie between 0.080 and 0.096 V.

.. list-table:: Channels: band, step, icp code, ctrl at lock, product Icp R abs(kf), bandwidth and margin
   :header-rows: 1

   * - N
     - tt
     - ss
     - ff
   * - 18
     - band 0, icp 5, 0.325 V, 0.086 V, 5.04 MHz, 59.1 deg
     - band 6, icp 11, 0.304 V, 0.089 V, 5.13 MHz, 59.1 deg
     - band 0, down, icp 0, 0.344 V, 0.108 V, 6.43 MHz, 57.8 deg
   * - 19
     - band 0, icp 5, 0.295 V, 0.088 V, 5.14 MHz, 59.1 deg
     - band 7, icp 11, 0.291 V, 0.089 V, 5.10 MHz, 59.1 deg
     - band 0, down, icp 0, 0.331 V, 0.108 V, 6.42 MHz, 57.8 deg
   * - 20
     - band 2, icp 5, 0.304 V, 0.088 V, 5.12 MHz, 59.1 deg
     - band 8, icp 11, 0.284 V, 0.088 V, 5.04 MHz, 59.2 deg
     - band 0, down, icp 0, 0.319 V, 0.106 V, 6.35 MHz, 57.7 deg
   * - 21
     - band 3, icp 5, 0.296 V, 0.087 V, 5.11 MHz, 59.1 deg
     - band 9, icp 11, 0.281 V, 0.087 V, 5.00 MHz, 59.2 deg
     - band 0, down, icp 0, 0.307 V, 0.104 V, 6.24 MHz, 57.5 deg
   * - 22
     - band 4, icp 5, 0.290 V, 0.087 V, 5.09 MHz, 59.1 deg
     - band 10, icp 11, 0.285 V, 0.086 V, 4.98 MHz, 59.2 deg
     - band 0, icp 1, 0.339 V, 0.095 V, 5.76 MHz, 56.7 deg
   * - 23
     - band 6, icp 5, 0.308 V, 0.087 V, 5.07 MHz, 59.1 deg
     - band 11, icp 11, 0.293 V, 0.086 V, 4.96 MHz, 59.2 deg
     - band 0, icp 1, 0.325 V, 0.096 V, 5.80 MHz, 56.7 deg
   * - 24
     - band 7, icp 5, 0.307 V, 0.086 V, 5.05 MHz, 59.1 deg
     - band 12, icp 11, 0.306 V, 0.085 V, 4.92 MHz, 59.2 deg
     - band 0, icp 1, 0.312 V, 0.095 V, 5.78 MHz, 56.7 deg
   * - 25
     - band 8, icp 5, 0.308 V, 0.086 V, 5.04 MHz, 59.1 deg
     - band 12, icp 11, 0.252 V, 0.080 V, 4.61 MHz, 59.4 deg
     - band 2, icp 1, 0.318 V, 0.096 V, 5.78 MHz, 56.7 deg
   * - 26
     - band 9, icp 6, 0.310 V, 0.099 V, 5.74 MHz, 59.4 deg
     - band 13, icp 11, 0.273 V, 0.082 V, 4.72 MHz, 59.4 deg
     - band 3, icp 1, 0.316 V, 0.095 V, 5.75 MHz, 56.6 deg
   * - 27
     - band 9, icp 5, 0.289 V, 0.086 V, 5.00 MHz, 59.0 deg
     - band 14, icp 12, 0.298 V, 0.096 V, 5.49 MHz, 58.8 deg
     - band 4, icp 1, 0.314 V, 0.095 V, 5.74 MHz, 56.6 deg
   * - 28
     - band 10, icp 6, 0.294 V, 0.098 V, 5.72 MHz, 59.4 deg
     - band 14, icp 12, reaches 7.0 GHz only at 0.248 V
     - band 5, icp 1, 0.313 V, 0.094 V, 5.72 MHz, 56.6 deg

Cold start, lock time and LMS
-----------------------------

model/edge.py runs one cold start at N = 23 + 19661/65536 for 256 us after
enable (the LMS channel), with portem_logic in Icarus and the ring, DTC table, detector and
pump measured at the bench's corner. The DTC table is that of the worst of
three mismatch seeds, and the detector's sampler offset, the pump's up/dn
mismatch and the pump transfer run's gain, offset, delay and reset pulse
(see Phase step against the loop bench) are carried. The same cold start then runs on every channel
of the channel set below, and lock_time_us, lms_error_pct and spur_dbc are
the worst over all of them.

lock_time_us is the time from the enable write to the end of the first 64
reference cycles after preset release whose mean abs phase error is under
20 ps, and in which the ring gained the programmed ratio's cycles to within
one ring cycle. The second condition is there for near-integer channels.
A channel run at another fraction, as the old near-integer rule ran one
4096/65536 away (design review R45), settles its phase error just as well,
but gains 3.9 cycles too many or too few in 64, so its lock time would be
counted only from when it reaches its own ratio. Before the foreground measurement, the LMS channel's lock time at ss was
set by the LMS rather than by the loop, because the DTC's LSB there is
2.39 ps against the nominal 1.55 ps that gain_init assumes. Every channel
now starts from the measured gain, and the LMS channel locks at ss in
10.4 us (CI run of 3c73940).

The DTC gain's error against the ideal is read at the end of each run. It
is the least-squares slope of the delay that each code gave (the measured
table) against the delay that cancels that cycle's residue, (1 - r) Tvco
with Tvco from the ring's own phase, over the last 4096 cycles, less one.
The residues come from the carries in p, so code and residue pair by cycle.
On the ss run a shift of one cycle between them gives a slope of -0.29
instead of 1.003. The dither and the LMS's lift (register map, Modulator and
LMS) do not depend on the residue, and they only scatter the fit.
lms_error_pct is this error on the channels where the LMS runs.

The LMS channel makes a hard case for the LMS. Ten times 19661 is 3 x 65536 + 2,
so the residue visits ten values at a time, which move by 2/65536 every ten
cycles and take 131 us to sweep the gaps between them. At ss these ten values
lie 7.2 codes apart, so the low bits of all ten codes are nearly the same for
tens of microseconds.

Gain from the stage weights
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fit needs the residue to span at least a quarter of a period in its
4096 cycles. At 1 - 2^-16 it spans 1/16, so there the gain is read from the
logic's registers instead: the eight stage weights (gains, addresses 20 to
23) and the gain word that the modulator scales the residue by. The model
builds each code from those weights as the modulator does, MSB first with
the dither swept over one LSB, for residues over a whole period, and fits
the measured table's delay of those codes against (1 - r) Tvco. The lift
shifts every code alike and is left out.

The gain word is the one the modulator uses. The model reads CAL_GAIN
(address 24, edge.GAIN_WORD) at the end of the run, and takes its low 16
bits when bit 16 is set, which means the foreground measurement is in use.
With bit 16 clear a count was out of range, and the logic falls back on
gain_init (address 5), which the model then reads instead. A paused
channel's gain error is therefore the foreground measurement's own error,
and the bench prints the word and where it came from beside each channel.

The two readings agree where both can be made. On the records of the CI
run of bb3afff (the LMS channel, with the weights that the LMS learned) the
weights give 0.9994, 0.9935 and 1.0049 at tt, ss and ff against the fit's
0.9991, 0.9943 and 1.0035. On a run at ff of 18 + 8/65536 with the LMS
disabled and gain_init written as the table's mean LSB would ask, they
give 1.0029 against 1.0024, and with gain_init 3% high 1.0325 against
1.0320 (model, runs by hand from that CI run's saved parameters). The
residue at 2^-13 spans half a period, so the fit serves there.

The residue helper also takes the moduli N - 1 and N. The ratio that the
divider ran is read from the ring's phase to a few parts in 65536, which
can round 18 + 65535/65536 up to 19, so a reading within 16/65536 of the
written ratio is taken as the written ratio.

Noise
-----

Every line is an estimate from simulated sensitivities and device noise.
Each source is shaped by its own transfer function, and the jitter is::

    sigma^2 = 2 integral L(f) df / (2 pi f0)^2,   10 kHz to 125 MHz

with L(f) the single-sideband density. It is computed for every channel,
and the worst channel gives jitter_ps.

.. list-table:: Sources
   :header-rows: 1

   * - line
     - input
     - shaping
   * - ring
     - the ring's free-running L(f) from the ring noise estimate, scaled by
       (f0 / f_ring)^2, less the ring_header part
     - 1 / (1 + G)
   * - ring_header
     - the part of the same L(f) that the vco's fixed-current path makes
       (diode, header filter, fast start, header legs and step)
     - 1 / (1 + G)
   * - bias_ivco
     - the bias block's own ivco noise from its .noise, times the ring's
       current sensitivity (a ring sweep with 5% of ivco added at ivco's
       node against the tuning sweep)
     - 1 / (1 + G), as frequency noise
   * - bias_ibias
     - ibias noise mirrored into the pump for the reset pulse, from the same
       .noise at icp 8, scaled to each channel's pump current
     - N H, as pump noise
   * - pump
     - the pump's current noise, let through for the reset pulse
     - N H, referred as 2 pi / Icp per amp
   * - resistor
     - 4kTR of the filter resistor
     - Kvco T_R / s / (1 + G), T_R the divider from R to ctrl
   * - dtc, reference
     - white timing noise on each reference edge
     - H, L = (2 pi f0)^2 sigma^2 H^2 / fref
   * - residue
     - the larger of the DTC code's dithered requantisation (LSB^2 / 6) and
       the spread of the edge model's own DTC delays about the line that
       the LMS fit draws, which holds the dither, the LMS's lift and the
       codes' rounding (residue_time_error_ps)
     - as dtc

The mirrored ibias noise is counted in one pump branch, which ignores the
cancellation between up and dn and overstates it.

The ring's fixed current shows on two lines. ring_header is the vco's own
part, which FoM_osc includes because it is the vco cell as drawn, and
bias_ivco is what the bias block adds through the same filter. The bench
prints the two together as jitter_ring_current_ps, the line that the jitter
budget gives 0.8 ps.

.. list-table:: Jitter by source at each corner's worst channel (model bench, estimate, ps)
   :header-rows: 1

   * - line
     - tt (N = 19)
     - ss (N = 18)
     - ff (N = 18)
   * - ring
     - 0.267
     - 0.354
     - 0.221
   * - ring_header
     - 0.314
     - 0.261
     - 0.290
   * - bias_ivco
     - 0.071
     - 0.024
     - 0.095
   * - bias_ibias
     - 0.502
     - 0.657
     - 0.425
   * - pump
     - 0.182
     - 0.175
     - 0.199
   * - resistor
     - 1.343
     - 0.757
     - 2.302
   * - dtc
     - 0.021
     - 0.021
     - 0.025
   * - reference
     - 0.018
     - 0.017
     - 0.023
   * - residue
     - 0.154
     - 0.226
     - 0.115
   * - ring current line (ring_header with bias_ivco)
     - 0.322
     - 0.263
     - 0.306
   * - total
     - 1.513
     - 1.132
     - 2.382

The table above predates the edge model's residue line. With it the
residue line at tt rises from 0.16 to 0.86 ps, because the edge model's own
DTC delays spread by 3.47 ps rms about the LMS fit (residue_time_error_ps),
against 0.63 ps for the dither and rounding alone, and jitter_ps rises
from 1.48 to 1.70 ps. At ff the spread is 2.66 ps, the residue line 0.68
ps, and jitter_ps at N = 18 rises from 2.65 to 2.73 ps, the resistor's 2.57
ps still the largest line. At ss the spread is 5.64 ps and the residue line
1.35 ps becomes the largest, with jitter_ps at 1.75 ps against 1.15 ps
(model bench, build/dev/m14_model_tt, _ss and _ff). The lift is a first difference and mostly
lies outside the loop's bandwidth, so taking it as white overstates it.

With the pump transfer in the edge model the residue line grows again. The
pump's zero-charge offset of 10.7 to 11.2 ps holds the loop that much late,
and the LMS learns an offset of about that size, by which the modulator
lifts each code 0, 1 or 2 times at random. That lift alone spreads the
delays by about 0.7 times the offset. residue_time_error_ps went from 5.76
to 13.11 ps at ss (build/dev/m16_ss without the transfer, build/dev/m16b_ss
with it) and reads 10.22 ps at ff (build/dev/m16b_ff), and jitter_ps rose
from 1.77 to 3.34 ps at ss and reads 3.72 ps at ff, where the resistor's
2.57 ps and the residue's 2.62 ps are the largest lines (model bench,
estimate). The jitter row's 5 ps is met.

ff is the worst corner. Its largest line is now the loop filter's
resistor, 2.30 ps against the 0.7 ps that the budget gives it. N = 18 to
21 lock on band 0 stepped down, whose kf of -4.3 /V at the lock point is
the steepest of any channel, and the trim already sits at icp 0, so the
filter resistor's noise on ctrl reaches the ring with the largest Kvco.
The ring current's line is 0.31 ps, under its 0.8 ps, against 3.55 ps in
the README's landing. At ss the jitter is over N = 18 to 27, since N = 28
has no lock point inside the window. At tt the worst channel is N = 19 at
1.51 ps.

Without a measurement of their own, the DTC and the reference path take
the ring's diffusion constant, c = L(1 MHz) (1 MHz)^2 / f0^2, so that a
delay tau adds c tau of variance. We take four times that for their
capacitor-loaded stages. A pump without a noise measurement is given the
thermal noise of its two output devices at gm/ID = 10 /V.

FoM_PLL is 10 log10((sigma / 1 s)^2 (P / 1 mW)). P is the ring's supply
current at the worst channel's lock point (the ring sweep, its diode
included) times vdd, the bias block's supply power from the ring noise
estimate's run, and the budgets of the other blocks (2.8 mW, which still
holds the 0.5 mW that the budget gives the reference buffer, detector,
pump and bias together). FoM_osc comes from the ring noise estimate.

Block measurements
------------------

The bench measures its inputs on transistors at its own corner, one block
after another. Run plainly, the ring sweep, the DTC seeds and the bias
block's clocked run would take most of its time, so each is cut to the runs
that its reading needs.

The ring sweep is model/ring.py's, which runs one transient for each of the
four controls with the bias block feeding the ring, and steps through the 16
bands, reading each over its last two cycles.

A stepped end band runs the same way with one band. The logic counts band 0
stepped down only after its search has kept band 0, and band 15 stepped up
only after keeping band 15, so the bench runs the search model of
model/loop.py on the unstepped curves at v_low for every channel and sweeps
a stepped end band only when some channel keeps a band within one of it.
The edge model has no curve for a stepped band that was not swept, and a
search that reaches one stops the bench with an error. In the CI run's
cold starts the stepped bands that the logic counted were band 0 down at tt
and ff and band 15 up at ss, the same ones that this rule picks, and the
bench prints a line for the one it left out. The current sensitivity is read at two
points, near the lowest and the highest channel's lock point, on the curve
(band and step) that the channel locks on. Each of them runs alone with 5%
of the bias block's ivco added at ivco's node, right after the start,
because a step between two bands far apart settles more slowly than the
sweep's steps of one band.

The pump's currents come from the pump bench's DC deck, swept over five
evenly spaced points of the window (0.25 to 0.42 V in steps of 42.5 mV)
rather than its own 5 mV steps, which is a seventh of the DC points. The
model only interpolates the current at the lock point's ctrl and takes the
mismatch at 0.335 V, which is one of the points. The deck's 48 sweeps each
start from a fresh operating point, where Newton fails and gmin stepping
finds the point, so the bench's copy of the deck sets noopiter. By hand at
tt the deck took 34.8 CPU seconds against 42.9, with the same currents to
2 pA.

The DTC table comes from three mismatch seeds. Every seed runs code 0 and
its eight bits alone, and the seed whose bits give the largest fundamental
runs the rest of its 18 stage codes. A stage's codes exceed the sum of its
bits by nearly the same amount on every seed, so every other seed is
estimated from its own bits plus that seed's excess. On the seeds checked
(three at tt and ff, one at ss) the estimate lay between 9% under and 15%
over the fundamental of the whole tables. A seed whose estimate reaches 80%
of the worst whole-table fundamental runs its stage codes as well, and the
worst seed is picked on whole tables alone. Its table feeds the edge model,
and it also runs code 255 to check that the stages add. Each code's run
settles for 0.5 ns and steps by 2 ps at most, against 1.5 ns and 0.5 ps in
the DTC bench. Against 1 ns and 1 ps, seed 2's delays over code 0 moved by
0.14 ps at most (code 255) and its fundamental from 0.260 to 0.258 ps at
tt, and the fundamental from 0.481 to 0.489 ps at ff, at half the CPU time
(schematic, runs by hand on the CI run's netlists).

.. list-table:: DTC seeds in the model bench runs build/dev/model2_tt, _ss and _ff (schematic)
   :header-rows: 1

   * - corner
     - whole tables
     - estimated
     - worst seed
     - DTC runs (of 55)
   * - tt
     - seed 2
     - seeds 1 and 3, 0.197 and 0.186 ps
     - 2, 0.258 ps
     - 37
   * - ss
     - seed 2
     - seeds 1 and 3, 0.197 and 0.202 ps
     - 2, 0.346 ps
     - 37
   * - ff
     - seeds 3, 2 and 1
     - none
     - 2, 0.489 ps
     - 55

In the CI run of main, with 1 ps steps, seed 1's estimate at tt reached 80%
of seed 2 and it ran its whole table too (0.206 ps), so that run took 46
DTC runs. The worst seed is the same at every corner.

The bias block's .noise needs the operating point at which the switched
capacitors' mean current holds the ring loop's gate. model/ring.py finds it
once a corner for its sweeps: a clocked run at 250 MHz gives the gate's
mean, and a resistance from vdd to x that puts the held block's gate there
stands for the capacitors. The bias .noise and the ring noise estimate take
that operating point, with the resistance's current injected into x, so the
bench makes one clocked run in all.

Each channel's cold start runs for 14 us after enable, since only the
band, step and icp that the logic chose and its lock bit are kept. In this
branch's runs every channel had its lock bit by then, the stepped channels
at ff included, whose search takes one more count of 144 cycles.

Run time
--------

The bench prints its own count of CPU minutes, its ngspice runs and its
Python and Icarus processes together. Its budget is 10 a corner, and we aim
at 8. The count depends on the load, since the machine's cores are shared:
in the CI run of main at 27c7473, with eight benches running, it was 18.7,
18.7 and 19.2 at tt, ss and ff. After the cuts in the failure note on the
bench's CPU time it is under 10 but not yet under 8.

.. list-table:: CPU minutes of the model bench by its own count
   :header-rows: 1

   * - corner
     - run
     - CPU minutes
     - ngspice and edge model, s
   * - tt
     - build/dev/model2_tt
     - 9.10
     - 477 and 58
   * - ss
     - build/dev/model2_ss
     - 9.16
     - 506 and 46
   * - ff
     - build/dev/model2_ff
     - 9.16
     - 508 and 38

Other workers had 1 to 5 ngspice runs going on the machine's 8 cores while
these ran, mostly 2 to 4. Of the ngspice time, model/ring.py's runs take
275 to 291 s: the sweep of the 16 bands 135 to 165 s, its probes 20 to
31 s, the bias block's clocked run and its matching points 50 to 64 s, the
stepped end band 17 to 50 s and the current sensitivity 15 to 24 s. The
DTC seeds take 63 to 96 s, the ring noise estimate 74 to 90 s (the kicks 41
to 71 s), the pump's DC deck 18 to 40 s and the detector 24 to 27 s.

The pump's DC deck sweeps five points instead of 35, the bias block's
clocked run is the ring sweep's own, and the ring noise estimate settles
for 4 ns at steps of up to 2 ps and runs .noise at 12 points of the cycle.
At ff these moved FoM_osc by 0.08 dB and L(1 MHz) of the fixed group by
under 0.01 dB against a run with four cycles between kicks and 24 points.

The channel set has seven channels besides the LMS channel: three with
the LMS (256 us, 26 to 35 CPU s each) and four paused ones that stop after
lock and one window (118 us, 12 to 15 CPU s each). Against the four spur
channels before, this adds about 20 to 40 CPU s a corner. The count moves
with the machine's load by more than that. In the CI run of bb3afff main's
bench took 7.95, 7.98 and 8.53 CPU minutes at tt, ss and ff. On this
machine, with other workers' runs beside it, main took 9.94 at ff and this
branch 10.19 (build/dev/main_ff and build/dev/m15_ff), with 191 and 209 CPU
s in the edge model and about the same ngspice time. From the CI figures
that puts this branch near 8.3, 8.3 and 8.8 at tt, ss and ff, under the 9
that the model-row fault needs, though not by much at ff. The final runs of
this branch read 10.26, 9.96 and 10.37 at tt, ss and ff under a heavier load
(build/dev/m15_tt_final, _ss_final and _ff_final), and an earlier run at ss
of the same channel set read 8.83 (build/dev/m15_ss), so only a CI run can
settle the count.

The pump transfer and the DTC ring add about 70 s of ngspice a corner. With
them the bench read 11.83 and 13.26 CPU minutes at ss and ff, and 11.16 at
tt, on a loaded machine (build/dev/m16b_ss, _ff and _tt). That is over the
budget, and the failure note on the bench's CPU time has the split.

Channel set
-----------

The DTC's error sits in the reference path, so inside the loop bandwidth
the loop passes its tone unchanged. A channel whose fraction lies near an
integer puts that tone at a low offset, and a gain error e leaves a sawtooth
whose spur is about 20 log10(e) dBc. So the spur, lock time and LMS rows are
the worst over a set of channels that stress them. Each runs the same cold
start with the logic and the worst DTC seed.

.. list-table:: Channels of the set
   :header-rows: 1

   * - channel
     - first tone
     - LMS
     - run
   * - 23 + 19661/65536 (LMS channel)
     - 75 MHz
     - runs
     - 256 us
   * - 23 + 33024/65536 (1/2 + 1/256)
     - 124 MHz
     - runs
     - 256 us
   * - 18 and 28 + 512/65536 (2^-7)
     - 1.95 MHz
     - paused
     - 118 us
   * - 18 and 28 + 8/65536 (2^-13)
     - 30.5 kHz
     - paused
     - 118 us
   * - 18 and 28 + 65535/65536 (1 - 2^-16)
     - 3.8 kHz
     - paused
     - 118 us

The LMS pauses on a fraction within 2^-6 of an integer (frac[15:10] all 0
or all 1, frac not 0), as rtl/lms.sv does, where its steps cannot follow the
slow sweep of the residue. A paused channel has no LMS to wait for, so its run stops after
lock and one spur window. A channel with the LMS runs on for the LMS state's
32768 cycles before its window.

The spur is read over the last 25600 reference cycles (102.4 us, bins of
9.8 kHz). The time error is detrended, weighted by a Hann window and read on
a grid eight times finer than the bins, which keeps a tone's amplitude
within 0.05 dB. Bins 0 and 1 hold what is left of the trend, so tones from
19.5 kHz up count, and only peaks of the spectrum count as tones. A
flat-top window was used before, but its main lobe is ten bins wide, and at
2^-13 the sawtooth's harmonics, three bins apart, read 1.7 dB high.

The peak rule matters on the LMS channel. While its LMS runs, its time
error wanders by about 4 ps peak to peak over the window, with most of it
under 20 kHz. This wander is no tone: its highest point lay at 12.2 kHz
over the last 25600 cycles of the ff run and at 17.6 kHz over the last
40960. Its flank reads -37.6 dBc in bin 2 at ff (-43.1 at tt, -40.4 at
ss), where the channel's highest peak is -56.8 dBc (build/dev/m15_tt, _ss
and _ff, model). The flank is not counted.

The tone at 1 - 2^-16 lies at 3.8 kHz, under the window's lowest bin, so
for such a channel the bench takes 20 log10(e) from the channel's gain
error where that is larger than what the window reads.

The bench refuses a window in which the ring runs another ratio than the
programmed one, and one in which lock drops. A channel that gives no
figure leaves spur_dbc and lock_time_us without one, and so does a channel
that never settles on its own ratio.

With the offset calibration gone, every channel runs its own fraction from
lock on, and every channel of the set has figures. The logic used the
foreground measurement (CAL_GAIN bit 16 set) on every channel of these
runs, so the paused channels' gain errors below are that measurement's.

.. list-table:: Each channel: lock time in us, DTC gain error in %, spur in dBc (model bench with the pump transfer, build/dev/m16b_tt, _ss and _ff, model)
   :header-rows: 1

   * - channel
     - tt
     - ss
     - ff
   * - 23 + 19661/65536 (LMS)
     - 10.02, +0.253, -46.17
     - 10.34, +0.576, -50.78
     - 10.69, +0.139, -56.36
   * - 23 + 33024/65536
     - 10.10, +0.346, -51.09
     - 10.19, +0.267, -46.85
     - 10.72, +0.407, -57.95
   * - 28 + 2048/65536 (LMS)
     - not run
     - 10.73, -0.275, -54.15
     - 10.17, -0.098, -60.31
   * - 18 + 512/65536
     - 10.51, +1.364, -33.51
     - 10.27, +0.976, -33.75
     - 10.67, +0.757, -36.92
   * - 28 + 512/65536
     - 10.07, +1.495, -29.74
     - 10.72, -0.519, -41.48
     - 10.18, +1.384, -32.36
   * - 18 + 8/65536
     - 10.51, +1.049, -35.35
     - 10.28, +0.743, -35.26
     - 10.67, +0.684, -39.41
   * - 28 + 8/65536
     - 10.07, +1.314, -31.57
     - 10.72, -1.055, -38.29
     - 10.18, +1.072, -34.81
   * - 18 + 65535/65536
     - 10.66, +1.285, -37.82
     - 10.42, +0.986, -38.66
     - 10.77, +0.844, -41.48
   * - 28 + 65535/65536
     - 10.03, +1.436, -36.85
     - 10.91, -0.514, -35.87
     - 10.18, +1.340, -37.46

The LMS channels lie between -46.2 and -60.3 dBc. The paused channels read
-29.7 to -41.5 dBc, 3 to 10 dB above the 20 log10(e) of their own gain
errors, so spur_dbc misses the -35 dBc row at every corner: -29.74 dBc at
tt and -32.36 dBc at ff (28 + 2^-7), and -33.75 dBc at ss (18 + 2^-7). The
failure note on the paused channels' spur has the figures. Before the
pause was widened to 2^-6, the LMS ran at 2^-7 and read -41.5 to -57.7 dBc
there. At tt every paused channel's gain error lies between +1.05 and
+1.50%, at the edge of the measurement's 1.5%.

28 + 2^-5 ran at ss and ff as the nearest LMS channel outside the pause.
Its LMS settles within 0.3% and its spur is the lowest of the set, so it
was left out again before the tt run to save its half minute of CPU time.

Frequency monitor
-----------------

In lock the loop holds the divider on the reference, so the monitor reads
4096 whatever it counts. The bench therefore also reads the monitor with
the loop open: the band forced (0, 8 and 15 at N = 23), the trim held at
vmid high by a trim_wait of 12800 cycles with preset on, and mon_count
polled. The true count is 4096 times the ring's divided rate over the held
stretch, from the model's own ring phase. Only polls at least two windows
after ctrl has settled are judged. monitor_error_pct is the worst of these
three and the reading in lock, and monitor_false_flags counts flags in lock.

At tt the three open-loop reads were 0.008, 0.005 and 0.016% off a true
count of 2934, 3961 and 5633, at ss 0.011, 0.001 and 0.011% off 2430,
3352 and 4874, and at ff 0.029, 0.018 and 0.009% off 3275, 4298 and 5878.
The readings in lock were exact (model bench, build/dev/m14_model_tt, _ss
and _ff). A monitor that counted ref_clk would read
4096 at every band and miss by 40, 3.4 and 27%. A window one cycle short reads 1/4096 (0.024%) low,
which stays under the row's 0.05% with the count's own quantisation, so
the row cannot catch it. tests/test_edge_monitor.py shows both.

Phase step against the loop bench
---------------------------------

The loop bench steps the edge model from its own preset: the fitted ring
cubic on every band, the filter of circuits/lf.sp at the corner, the DTC's
delay and LSB with whole codes from an ideal modulator, and the run's first
phase error and its ctrl at the first divider edge. The pump comes from the
loop bench's pump transfer run, an open-loop run of the reference buffer,
DTC, detector, pump, bias block and filter with fb from the edge source's
buffer, at the preset ctrl. It gives four figures, which the edge model
takes through Parameters.with_pump:

.. list-table:: Pump transfer figures (main's last CI run, loop bench, schematic)
   :header-rows: 1

   * - figure
     - meaning
     - tt, ss, ff
   * - pump_gain_ua
     - charge per second of phase error, which the model takes as Icp
     - 17.5, 32.9, 11.3 uA
   * - pump_offset_ps
     - the error at which the net charge of a cycle is zero
     - 10.4, 11.8, 11.5 ps
   * - pump_delay_ps
     - from the later input edge to the later of up and dn
     - 33, 41, 28 ps
   * - reset_pulse_ps
     - from the later of up and dn rising to the first falling
     - 54, 75, 40 ps

The up leg turns on the offset later than the dn leg would, so a cycle's
charge is -Icp times the error less the offset. The loop bench prints
step_error_pct, the largest gap between the model's trajectory and the
settling run's, as a share of the step.

The offset matters most. A loop with an ideal pump settles at zero error,
while the detector and pump settle the real loop some 11 ps late. Of that,
about 3 ps is the detector's own offset and 1.2 to 1.7 ps the pump's up and
down mismatch over the reset pulse, and the rest is charge that the switches
move as they swap. The settling run's 80 cycles end before the loop reaches
the offset, which is why settle_mean_ps reads 2 to 4 ps. The failure note on
the model against the settling run has the runs.

The model bench's edge model carries the same four figures from its own
run of model/pump_transfer.py, on the LMS channel at the icp code and ctrl
that the trim rule gives there, with the worst DTC seed's delays. The pump's
up/dn mismatch still comes from the pump bench's DC deck. The loop bench
starts its transfer run from a clocked run of the reference buffer, bias
block and pump of 40 to 56 reference periods, which took 94 s at tt in the
CI run of bb3afff and does not fit in the model bench. The model bench
starts from the clocked state of the bias block that model/ring.py's
calibration already holds, and runs only 8 reference periods with the
trim's icp code, which moves the pump's share of the block alone. Its
reference is high at the start and rises 3.03 ns later, as in the ring's
clocked run, and the state is read where the next rise is the transfer
run's 1.2 ns away.

At ss the start was run by hand beside one of 24 periods, both with the
loop bench's icp code 13 and preset ctrl of 0.2768 V (build/dev/m16_pt_ss,
schematic).

.. list-table:: Pump transfer at ss from the two starts against the loop bench
   :header-rows: 1

   * - figure
     - 8 periods
     - 24 periods
     - loop bench (CI run of bb3afff)
   * - pump_gain_ua
     - 33.688
     - 33.694
     - 32.883
   * - pump_offset_ps
     - 11.515
     - 11.530
     - 11.779
   * - pump_delay_ps
     - 43.27
     - 43.28
     - 41.31
   * - reset_pulse_ps
     - 75.32
     - 75.30
     - 74.74

The 8 periods are enough. ivco still moved by 8.3 uV over the last period
of the short start and by 0.1 uV in the long one, and the figures moved by
0.02% at most. Against the loop bench the gain reads 2.4% high and the
delay 2 ps long, while the offset and the reset pulse agree within 0.3 and
0.6 ps. The circuits of the pump, detector, DTC and bias block are the same
as at bb3afff. The gap is in the bias state itself, since both of our
starts agree. We have not found which node of it accounts for the gain.

In the bench the run is made at the LMS channel's own icp code and lock
point, which differs from the loop bench's preset ctrl by 7 to 16 mV. The
offset moves with ctrl, by 0.8 ps at ss between the two.

.. list-table:: The model bench's pump transfer against the loop bench's (build/dev/m16b_tt, _ss and _ff against the CI run of bb3afff, schematic)
   :header-rows: 1

   * - corner
     - icp, ctrl
     - gain, uA
     - offset, ps
     - delay, ps
     - reset pulse, ps
   * - tt
     - 7, 0.3083 V (loop 7, 0.3016 V)
     - 17.959 (17.549)
     - 9.99 (10.44)
     - 33.97 (32.81)
     - 54.04 (53.89)
   * - ss
     - 13, 0.2924 V (loop 13, 0.2768 V)
     - 33.616 (32.883)
     - 10.68 (11.78)
     - 42.78 (41.31)
     - 75.26 (74.74)
   * - ff
     - 2, 0.3250 V (loop 2, 0.3217 V)
     - 11.594 (11.311)
     - 11.19 (11.51)
     - 28.46 (27.50)
     - 40.18 (40.44)

The gain reads 2.3 to 2.5% high at every corner and the delay 1 to 1.5 ps
long. Against the edge model's 20% miss with an ideal pump (design review
R31) this is small. It is nearly the same at every corner, so it comes from
the bias state rather than from the run.

DTC ring
--------

The foreground measurement closes the DTC into a ring at two codes and
counts it with the frequency monitor. The edge model drives cal_clk from
Parameters.cal_fixed, cal_scale and cal_divide. The bench runs
model/dtc_ring.py's ring_calibration on the worst DTC seed's netlist, at
codes 0 and 255, and fits the two ring periods against that seed's delays
as the edge model takes them (its code 0 delay, and that plus the table's
code 255). The ring's period is then exact at both codes in the model. The
bench prints the two delays and the three figures as dtc_ring_cal_fixed_ns,
dtc_ring_cal_scale and dtc_ring_cal_divide.
