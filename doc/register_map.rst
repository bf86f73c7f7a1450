Portem logic and register map
=============================

The logic (``rtl/``, top ``portem_logic``) runs in four clock domains. The
register block sits on the system's ``bus_clk``, so status stays readable when
the reference stops. The sequencer, band search, pump trim, DTC gain
measurement, lock detector and frequency monitor run on ``ref_clk``. The
modulator and the LMS run on ``div_clk``, because the DTC code for reference
edge k + 1 must be written on divider edge k. ``cal_clk`` is the DTC closed
into a ring and divided in the circuit, and only a Gray counter runs on it. Settings reach ``ref_clk`` and ``div_clk`` through toggle
handshakes, and each domain's copy resets to the register's reset value, so
the logic can run on reset settings without a single bus access. Status flags
return through two-flop synchronisers and the wider status words through
handshakes. ``rst_n`` is asserted asynchronously and released through a
two-flop synchroniser in each domain.

Outputs
-------

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Domain
     - Function
   * - bias_enable
     - ref_clk
     - bias block on, low only in state 0
   * - preset
     - ref_clk
     - ties ctrl to vmid through the pump during reset, bias wait, search
       and trim
   * - vstep
     - ref_clk
     - vmid at its high level during the trim's second count
   * - band[3:0]
     - ref_clk
     - capacitor bank of the ring, band 0 the slowest
   * - step_up, step_down
     - ref_clk
     - coarse step of the ring's fixed current (step_up more current, a
       faster ring), never both high
   * - icp[3:0]
     - ref_clk
     - pump current code
   * - p[3:0]
     - div_clk
     - divider modulus less 16
   * - code[7:0]
     - div_clk
     - DTC code for the next reference edge, or the cal code (ref_clk) while
       dtc_ring is high
   * - dtc_ring
     - ref_clk
     - closes the DTC into its ring for the gain measurement, high only
       during the bias wait, search and trim
   * - lock
     - ref_clk
     - lock flag gated by ref_lost

Bus
---

A write takes one ``bus_clk`` cycle with ``bus_select`` and ``bus_write``
high. A read is a cycle with ``bus_select`` high and ``bus_write`` low, and
``bus_read_data`` holds the word from the next rising edge of ``bus_clk``
until the next read. Because the reset is released two ``bus_clk`` edges after
``rst_n`` rises, the first access must come at least three cycles later. A
setting reaches the other domains within a few cycles of the slower clock, and
a status word is at most about ten cycles old.

Registers
---------

Words are 32 bits wide, bits not listed read as 0, and addresses 11 to 15 are
reserved for the phase monitor (they read as 0 and ignore writes).

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 50 20

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0
     - control
     - rw
     - [0] enable, [1] band_force, [2] icp_force, [3] lms_enable,
       [4] pe_cal (held for the phase monitor)
     - 0x08
   * - 1
     - n_int
     - rw
     - [4:0] integer part of the ratio, 18 to 28
     - 23
   * - 2
     - frac
     - rw
     - [15:0] fraction of the ratio in units of 1/65536
     - 0
   * - 3
     - force
     - rw
     - [3:0] band, [7:4] icp, [9:8] coarse step (1 up, 3 down, 0 and 2
       off), band and step used while band_force is set and icp while
       icp_force is set
     - 0
   * - 4
     - trim_wait
     - rw
     - [15:0] reference cycles between the step to vmid high and the
       trim's second count
     - 250
   * - 5
     - gain_init
     - rw
     - [15:0] DTC LSB per ring period, 8 fraction bits
     - 29696 (116.0)
   * - 6
     - mu
     - rw
     - [3:0] LMS step 2^-mu LSB
     - 8
   * - 7
     - mon_length
     - rw
     - [15:0] reference cycles per monitor reading (0 reads as 1)
     - 4096
   * - 8
     - mon_low
     - rw
     - [19:0] lowest count that does not flag
     - 4094
   * - 9
     - mon_high
     - rw
     - [19:0] highest count that does not flag
     - 4098
   * - 10
     - trim_target
     - rw
     - [15:0] K of the trim, 8 fraction bits
     - 90 (0.352)
   * - 16
     - status
     - ro
     - [0] lock, [1] loss_of_lock, [2] ref_lost, [3] cal_fail,
       [4] search_fail, [5] trim_fail, [6] mon_flag, [11:8] sequencer state
     - 0
   * - 17
     - settings
     - ro
     - [3:0] band in use, [7:4] icp in use, [9:8] coarse step in use
       (1 up, 3 down, 0 off)
     - force
   * - 18
     - trim_counts
     - ro
     - [15:0] count at vstep 0, [31:16] count at vstep 1
     - 0
   * - 19
     - mon_count
     - ro
     - [19:0] last complete monitor reading
     - 0
   * - 20 to 23
     - gains
     - ro
     - stage weights, 8 fraction bits, two a word, stage 0 in word 20
       bits 15:0 and stage 7 in word 23 bits 31:16
     - 2^i
   * - 24
     - cal_gain
     - ro
     - [15:0] measured DTC gain, ring periods in LSB with 8 fraction bits
       (0 when a count was out of range, 0xffff past 255.996), [16] set when
       the modulator uses it
     - 0
   * - 25
     - cal_counts
     - ro
     - [11:0] ring count at CAL_CODE_LOW, [27:16] at CAL_CODE_HIGH
     - 0

The status flags behave as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Flag
     - Set and cleared
   * - lock
     - set after four lock windows that count exactly 64, cleared on loss of
       lock, on a lost reference and when the sequence restarts
   * - loss_of_lock
     - set when lock is lost or the reference stops, cleared when lock is
       found again or enable is cleared
   * - ref_lost
     - set when ``ref_clk`` has not toggled for about 34 divider cycles, cleared
       64 divider cycles after it returns
   * - cal_fail
     - set on a weight limit, a DTC short of a period or a one-sided early
       (see Modulator and LMS), cleared when enable is cleared, and also set
       when the DTC gain measurement finds a count or the gain out of range,
       cleared when the next measurement starts
   * - search_fail, trim_fail
     - set at the end of a trim that finds the request out of reach or the
       gain outside the code's range, held through every retry, cleared
       when lock is found or enable is cleared
   * - mon_flag
     - the last monitor reading lies outside mon_low to mon_high

The ``lock`` output is the lock flag gated by ``ref_lost``, so it falls
within about 35 divider cycles when the reference stops.

Start-up sequence
-----------------

Setting enable starts the sequence below, and clearing it returns to state 0
from any state. Durations are in reference cycles.

.. list-table::
   :header-rows: 1
   :widths: 6 12 30 22 30

   * - State
     - Name
     - Outputs
     - Duration
     - Next
   * - 0
     - reset
     - bias_enable low, preset high, modulator and LMS held
     - while enable is low
     - 1
   * - 1
     - bias wait
     - bias_enable and preset high, vstep low
     - 256
     - 2
   * - 2
     - search
     - band and step from the search (band_force: from the force register)
     - 5 x (16 + 128) = 720, 864 when it ends on band 0 or 15
       (band_force: 1)
     - 3
   * - 3
     - trim
     - vstep from the trim (icp_force: icp from the force register)
     - trim_wait + 1060, and until the DTC gain measurement ends
       (icp_force: the measurement alone)
     - 4
   * - 4
     - acquire
     - preset low, modulator adds frac
     - 128
     - 5
   * - 5
     - lock wait
     - lock detector runs
     - until lock, at most 4096
     - 6 (7 without lms_enable), 2 after 4096
   * - 6
     - LMS
     - LMS runs
     - 32768
     - 7, or 2 on loss of lock
   * - 7
     - locked
     - LMS runs while lms_enable is set
     - until loss of lock
     - 2 on loss of lock

The first DTC gain measurement starts with the bias wait, because the DTC
needs no bias, and takes about 2090 cycles. It ends about 1830 cycles into
the search, inside the shortest search and trim (2030 cycles with the reset
settings). A search after a loss of lock or a timeout starts a measurement of
its own, which ends about 60 cycles (0.24 us) after a 720-cycle search and
trim, and the trim state waits for it. In the logic bench the settling-based
lock time at tt N = 23 + 19661/65536 is 10.04 us (10.03 us before the
measurement), and the longest over its cold starts is 10.81 us (ss N = 28 +
65535/65536 on the offset ring, ``build/dev/l16_logic``, edge model).

A lost reference sends every state from 2 on back to the search once
``ref_clk`` runs again. search_fail and trim_fail do not
stop the sequence, so a request that no band reaches keeps cycling through the
lock wait and the search, and the monitor goes on reading.

band_force acts in every state, not only in the search. Writing it from lock
puts the forced band and step on the ring within a few reference cycles of the
write, which is how a test forces band 15 to check the monitor's flag. The
loop then usually loses lock and returns to the search state, which passes
straight to the trim because the band is forced. Clearing band_force leaves
the forced band in place until the next search.

Band search
-----------

While the search runs, the divider divides by n_int. For a wanted ratio
R = n_int + frac/65536 the count over 128 reference cycles is
128 R / n_int, so we compare count x n_int x 512 with
n_int x 65536 + frac and need no divider. The binary search starts at band 8
(band 0 is the slowest, band 15 the fastest) and clears a trial bit whenever
the count is above the target. A binary search never counts the band it ends
on, so a fifth count takes whichever of that band and the band above it was
not counted (band 14 when it ends on 15), and the band whose count is nearer
the target is kept. For example, at N = 18 + 1000/65536 the target is 128.11
counts. If band 1 counts 131 and the search ends on band 0, band 0 is counted
fifth, reads 126, and is kept.

Offsets on the pairs that carry ivco can move the whole range so far that the
end bands no longer reach the ratio. When the fifth count keeps band 0, we
count band 0 once more with step_down asserted, and when it keeps band 15 we
count band 15 with step_up asserted. The step switches the ring's fixed
current at the vco's header and settles within the same 16 cycles as a band
change. The extra count costs 144 cycles (0.58 us).

Both counts are taken at vmid low, while a band's reach over the control
window lies mostly below its count. The trim extends it by 1.5 D below and
0.625 D above, D being the count's change over one vmid step (see Pump trim),
so we keep the one that lies nearer over the window rather than the nearer
count. A miss of a count above the target is
multiplied by 5 and a miss below by 12, the smaller product is kept, and a tie
keeps the band without the step. For example, if band 15 counts 130 and band
15 stepped up counts 150 against 136 wanted, the plain misses are 6 and 14,
but the scaled ones are 72 and 70, so band 15 is kept with step_up. Whenever
exactly one of the two reaches the target, this rule keeps it, as long as the
two have about the same D.

Pump trim
---------

Preset has held ctrl at vmid low since reset, so the trim settles the ring on
the kept band for 16 cycles and counts the divider over 512 reference cycles
(count C0). It then steps vstep high, waits trim_wait cycles for ctrl to
follow, and counts again (C1). The ring slows as ctrl rises, so D = C0 - C1 is
positive. The trim picks the icp whose 1.15^icp x D is nearest K x (C0 + C1)/2
on a geometric scale, with K = trim_target/256. The reset value of 90 goes
with the pump's unit of 6.4 uA (icp 0 at tt) and aims Icp R |kf| at about
0.085 V. A change of the unit needs K changed in proportion. It compares D
against the 17 thresholds 1.15^(j - 1/2) for j = 0 to 16, one a cycle, and icp
is the number of thresholds at or below the wanted product less one. trim_fail
is raised when that needs an icp below 0 or above 15, and icp is then clamped
(D of 0 or less always gives 15 and trim_fail). The loop is released from vmid
high in the next cycle. The lock point lies anywhere in the window, so a
return to vmid low would only cost another trim_wait.

search_fail uses the same counts. Extended linearly to the control window's
edges, the kept band reaches counts from C0 - 1.5 D to C0 + 0.625 D, and the
flag is raised when the target count 512 R / n_int lies outside that span.
The search has already tried the coarse step whenever it keeps an end band,
so search_fail means that the step has been used and the request is still out
of reach. Both flags are held through the retries that follow, so every
status read after the first failing trim shows them until the loop locks or
enable is cleared.

Modulator and LMS
-----------------

The accumulator adds frac on each divider edge from the acquire state on, and
p = n_int - 16 + carry. The wanted delay is gain x (1 - residue) DTC LSB plus
a dither below the LSB, plus the lift described below, where gain is the
measured one (cal_gain) or, when the measurement failed, gain_init. The code
is built MSB first from the stage weights: a bit is set when its weight fits
in what is left of the wanted delay. Weights are in units of the nominal LSB,
one ring period over gain/256, so a stage 7 weight of 121.0 with a gain of
116.0 says that stage 7 delays by 121/116 of a ring period. Every channel runs
its own programmed fraction from the acquire state on.

The LMS runs in states 6 and 7 when lms_enable is set. It reads ``early`` on
the falling edge of ``div_clk`` and pairs it with the code written two rising
edges earlier, which is the code that served that reference edge. Updates
pause while frac is within 1024 (2^-6) of a multiple of 65536, where the
measured gain serves alone, and while ref_lost is set. ``div_clk`` keeps running when the reference stops, but ``early`` is
frozen, so without the pause the mean of early turns one-sided after 80 to
110 us and cal_fail is set. The logic bench's 120 us outage relocks with
cal_fail clear.

The sampler does not decide at the loop's own zero. Its offset and the static
phase error that the pump's mismatch leaves (mismatch times the reset pulse)
put its threshold a few ps to one side, 7.5 ps at ss with the model bench's
blocks. Once the gain is close, the residual error no longer reaches that
threshold and early stays one-sided. The LMS therefore learns a signed offset
O, and the modulator adds abs(O) x (u_k + 1 - u_(k-1)) to each wanted delay,
where u is a random bit from the dither's LFSR. The lift is 0, 1 or 2 times
abs(O) and 1 on average, so the loop settles one abs(O) later and the sampler's
threshold moves by +abs(O) on the codes lifted by 2 and by -abs(O) on those
lifted by 0. The LMS updates only on the codes lifted by 2 while O is positive
and on those lifted by 0 while it is negative, a quarter of all edges, and O
steps by 1/32 LSB towards a mean of early of one half there. O is held within
16 LSB. The lift is a first difference of a random sequence, so it has no
power near DC and adds little jitter inside the loop's bandwidth, and it
cannot line up with the residue's own pattern. A lift on every other edge did,
and at a fraction of 0.3 it left the LMS only five of the ten residues (see
the failure note on the LMS's one-sided early bit).

The first 64 updates learn only O and the running mean of early. When the
modulator runs on gain_init because the measurement failed, the next 1024
updates learn the DTC's LSB as a single scale. A measured gain is already
within a fraction of a percent, so the scale step is skipped then. Every weight moves by
2^-mu of its binary value times (early less its mean), upwards when the
code's wanted delay lay in the upper half of its span (residue below 1/2) and
downwards otherwise. We need this step because the DTC's LSB runs from 1.015 ps
at ff to 2.356 ps at ss, so no single gain_init is close at every corner. For
example, with gain_init written for the nominal 1.55 ps the ff DTC needs
weights of 0.655 times binary. Stage 7 (128) then lies above every wanted
delay and is never used, and stages 0 to 6 alone span only 129 ps of the
172 ps period. The scale step shrinks all eight stages together, so stage 7
enters the codes. In the logic bench's ff case stage 7 ends at 0.654 times
binary.

From then on each weight moves by 2^-mu LSB times (early less its mean),
signed by the stage's bit in the code. Stages 0 and 1 are not adapted on their
own: they follow stage 2 at a quarter and a half. Adapted alone, the lowest
stage's weight only moves the rounding threshold of the code, the loop cannot
see it, and in simulation it walked up to twice its value.

Each weight is held between a quarter and four times its binary value (and
at most 255.996), and an update that meets a limit raises cal_fail. cal_fail
is also raised in two other cases.

* A code with every stage set still falls short of the wanted delay by more
  than stage 0. The DTC then spans less than a ring period.
* The mean of early stays within 1/64 of 0 or 1 over 4096 updates (about
  65 us). With the lift this means a static offset beyond 16 LSB (24 ps at
  tt), such as the logic bench's 40 ps case. The test uses the mean rather
  than early itself, because sampler jitter flips early now and then, and each
  flip moves the mean by only 1/256.

Close to an integer the residue sweeps so slowly that the loop follows it,
and early shows the gain error only for a few cycles after each wrap. There
the updates do more harm than good. In the edge model at tt N = 20 +
512/65536 (2^-7) the LMS walked a measured gain that started 0.06% off to
-5.8% in 200 us, and to -28.8% with the scale step, while at 2^-6 it held it
at -0.44%. The pause therefore covers 2^-6 on both sides of an integer, and
those channels keep the measured gain with binary weights. A gain error e
gives a near-integer spur of about 20 log10(e) dBc, so the measurement must
stay within about 1.5% for the -35 dBc row.

At a fraction with a short period, such as 1/2, only a few codes are used.
The weights then satisfy those codes but can wander apart from each other,
which is harmless until the channel changes.

Lock detector and monitor
-------------------------

The divider count is sampled on the falling edge of ``ref_clk``. In lock the
divider edge follows the reference edge by the DTC delay, well under half a
reference period, so a locked loop counts exactly one edge a cycle. Lock
follows four windows of 64 cycles in a row that count exactly 64. After
lock, each window adds (count - 64) to a running total that is carried
across windows, and a total of two or more is a loss of lock. A ring 0.67%
off frequency, as with a dead pump at N = 23 + 19661/65536, moves the count
within every three windows and never locks. Offsets under about 0.4% can pass
four windows, and the carried total then raises loss of lock within a few
microseconds.

The frequency monitor runs in every state but 0. It counts divider edges
over mon_length reference cycles and raises mon_flag when the count lies
outside mon_low to mon_high. In lock the count is mon_length within one.

During the DTC gain measurement the monitor's counter counts the DTC's ring
instead (see Foreground DTC gain). mon_count and mon_flag then keep their last
values, and a fresh window starts whenever the counter changes over, so the
first divider reading after a cold start ends mon_length cycles after the
measurement, about 1830 cycles into the search. That reading covers the trim
and the acquisition and may be flagged, and the flag is held until the end of
the next window. The first reading taken wholly in lock is clear. Software
should wait two windows after lock before it reads mon_flag.

Foreground DTC gain
-------------------

The DTC's error sits in the reference path, so the loop passes it unchanged
inside its bandwidth, and a channel whose fractional tone falls there needs
its gain right before the loop closes. We measure it beside the bias wait,
search and trim. dtc_ring closes the DTC into a ring through a fixed delay T_fixed, and
the circuit divides the ring by CAL_DIVIDE into ``cal_clk``. The code output
carries CAL_CODE_LOW (0) for one count and CAL_CODE_HIGH (255) for the other,
with 8 settling cycles before each. The frequency monitor's counter counts
``cal_clk`` over CAL_WINDOW (1024) reference cycles at each code, giving
n_low and n_high.

A count n means a ring period of CAL_WINDOW Tref / (CAL_DIVIDE n), so the
DTC's mean step from code 0 to 255 is

    LSB = CAL_WINDOW Tref (1/n_high - 1/n_low) / (255 CAL_DIVIDE)

and the gain for the programmed ratio N + f is one ring period in that step,
with Tref cancelled:

    gain = 255 CAL_DIVIDE n_low n_high / ((N + f) CAL_WINDOW (n_low - n_high))

A restoring divider on ``ref_clk`` works this out with 8 fraction bits,
rounded, in 17 cycles after the second count. The circuit's ring divides by
CAL_DIVIDE = 2. Its period at code c is T_fixed + cal_scale d(c), where d(c)
is the DTC's delay as the dtc bench measures it (148 ps at code 0 at tt). The
dtc bench gave T_fixed, cal_scale, the step and the quantisation below on the
schematic (runs ``c15_fin_tt``, ``c15_fin_ss`` and ``c15_fin_ff``), and the
logic bench's rings use them. The counts are those of the logic bench's
near-integer cases, which run each corner's own DTC step (run
``build/dev/l16_logic``, edge model). The quantisation is the gain error from
one count either way in each count.

.. list-table::
   :header-rows: 1
   :widths: 12 16 14 14 14 14 16

   * - Corner
     - T_fixed
     - cal_scale
     - DTC step
     - n_low
     - n_high
     - Quantisation
   * - tt
     - 1002.6 ps
     - 0.99987
     - 1.548 ps
     - 1780
     - 1325
     - 0.459%
   * - ss
     - 1708.4 ps
     - 1.00025
     - 2.356 ps
     - 1067
     - 812
     - 0.815%
   * - ff
     - 595.4 ps
     - 0.99960
     - 1.015 ps
     - 2927
     - 2137
     - 0.266%

Every count the bench can see lies well inside the range check below. n_low
reaches at most 2927 (ff) against the field's 4095, and n_high stays above 800
(ss) against the floor of 256, with every DTC step that a logic bench case
uses (tests/test_edge_cal.py).

The measurement fails, raising cal_fail and leaving the modulator on
gain_init, when n_high is under 256 (a stopped or far too slow ring), n_low
reaches 4095, n_low is not above n_high, or the gain comes out at 256 LSB or
more (the DTC cannot span a ring period) or under 32 LSB. A stopped
``cal_clk`` gives counts of 0, and the logic bench's case with it locks on
gain_init with cal_fail set.

The measured gain crosses to ``div_clk`` without a handshake. It stands still
from the end of the measurement until the next search, at least one reference
cycle before the acquire state starts the fraction, and the gain register on
``div_clk`` loads only while the fraction is stopped. The fraction's start
reaches ``div_clk`` through the two flops of ``fraction_sync``, so the last
word loaded is a settled one.

The logic bench checks the measured gain against the ideal, 256 Tvco over
(d(255) - d(0))/255, within 1.5% on every acquisition and near-integer case,
and checks the ring's frequency over every 256-cycle window while lock is
asserted within 40 ppm of the programmed ratio. The near-integer cases gave
the figures below (run ``build/dev/l16_logic``, edge model).

.. list-table::
   :header-rows: 1
   :widths: 12 34 18 18 18

   * - Corner
     - Channel
     - Gain error
     - Lock time
     - Frequency in lock
   * - tt
     - 18 + 512/65536 (2^-7 above)
     - -0.09%
     - 10.48 us
     - +0.6 ppm
   * - tt
     - 28 + 1/65536 (2^-16 above)
     - -0.09%
     - 10.00 us
     - +0.7 ppm
   * - ss
     - 18 + 65535/65536 (2^-16 below)
     - -0.33%
     - 10.24 us
     - +1.0 ppm
   * - ss
     - 28 + 64/65536 (2^-10 above)
     - -0.33%
     - 10.64 us
     - -0.8 ppm
   * - ff
     - 18 + 8/65536 (2^-13 above)
     - +0.06%
     - 10.68 us
     - -0.3 ppm
   * - ff
     - 28 + 65024/65536 (2^-7 below)
     - +0.06%
     - 10.20 us
     - -0.3 ppm

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Parameter of portem_logic
     - Default
     - Meaning
   * - CAL_CODE_LOW, CAL_CODE_HIGH
     - 0, 255
     - the ring's two codes
   * - CAL_WINDOW
     - 1024
     - reference cycles of each count
   * - CAL_DIVIDE
     - 2
     - the circuit's divider between the ring and ``cal_clk``

Clocks
------

The flow constrains each clock at its highest frequency in each mode in which
its logic acts.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Clock
     - Highest frequency
     - Runs
   * - ref_clk
     - 250 MHz
     - in every mode
   * - bus_clk
     - the system's
     - in every mode
   * - div_clk
     - by mode, below
     - whenever the ring runs
   * - cal_clk
     - 714.7 MHz
     - in the bias wait, search and trim, while dtc_ring is high

``div_clk`` is the ring divided by the modulus (16 to 31) and has three
modes.

.. list-table::
   :header-rows: 1
   :widths: 22 26 10 10 10 22

   * - Mode (states)
     - Logic that acts on div_clk
     - tt
     - ss
     - ff
     - Source
   * - reset (0)
     - synchronisers, the watchdog and the divider's edge count; the
       modulator and the LMS load constants
     - 703 MHz
     - 505 MHz
     - 924 MHz
     - ring's top over 16
   * - bias wait, search and trim (1 to 3)
     - as in reset; the accumulator, the code path, the gain register's
       multiply and the LMS hold
     - 703 MHz
     - 505 MHz
     - 924 MHz
     - ring's top over 16
   * - loop closed (4 to 7)
     - everything
     - 300 MHz
     - 300 MHz
     - 300 MHz
     - acquisition in the logic bench

The ring's top is band 15 stepped up at ctrl 0.25 V with the 15 mV offset
that raises ivco, from the ring bench's offset rows (fmax_offset_raised_ghz
at 11.25, 8.09 and 14.79 GHz for tt, ss and ff). The modulus can be 16 when
n_int is written below the specification's 18, so the table divides by 16.
In lock the divider follows the reference, and its shortest cycle is N ring
periods at a ratio just under N + 1, 3.79 ns (264 MHz) at N = 18. The acquire
state starts from the band and icp that the search and trim chose, so the
ring starts near the programmed frequency, but the loop overshoots on its way
in. The logic bench measures the fastest divider cycle with preset low in
every acquisition case and requires it under 300 MHz. The highest is
269 MHz, on the offset ring at ff N = 18 with the step (logic bench run
``build/dev/l16_logic``, edge model).

One case falls outside the table. When band_force moves the ring from lock,
as in the monitor's production test, the fraction keeps running until the
lock detector reports the loss, which takes up to one 64-cycle window. Band
15 at tt N = 18 gave 475 MHz over that window in the logic bench run
``build/dev/l14_logic``. The codes
and LMS updates of that window are not timed, so software must clear enable
after such a test, which also resets the weights.

The modulator's accumulator and code path (the 16 x 17 multiply and the eight
stage compares) and the LMS update only while the fraction runs (``fraction_run`` and ``lms_run`` on ``div_clk``). Outside it
they hold or load constants. In the reset and search modes the SDC therefore
sets case analysis to 0 on the outputs of the ``fraction_sync`` and
``lms_sync`` synchronisers, and on ``active_sync`` to 0 in the reset mode and
1 in the search mode, which leaves those paths untimed there. p[3:0] is n_int - 16 while the
fraction stops, since the carry is cleared.

``cal_clk`` runs only while dtc_ring is high. Its highest frequency is that of
the ring at code 0 over CAL_DIVIDE, 434.5, 260.5 and 714.7 MHz at tt, ss and
ff (dtc bench runs ``c15_fin_tt``, ``_ss`` and ``_ff``, schematic), and the
flow constrains it at 714.7 MHz. Only the 8-bit Gray counter of
``divider_count`` and its reset synchroniser run on it. The count crosses to
``ref_clk`` as ``div_clk``'s does, sampled on the falling edge of ``ref_clk``
and again on the rising one, and a Gray count sampled mid-change is off by one
edge that the next cycle's difference restores. The measurement's own
arithmetic runs on ``ref_clk`` at 250 MHz. Its longest paths are the 64-bit
compare and subtract of each divider step and, in the cycle before the
divider, the two products n_low n_high 255 CAL_DIVIDE (12 by 12 bits times a
constant) and (N + f)(n_low - n_high) CAL_WINDOW (21 by 12 bits, shifted).

``div_clk``'s waveform is not 50%. The mmd's output is high for a fixed
number of ring periods plus the chain's delay, so its high time is shortest
at the ring's top: 1.02, 1.43 and 0.78 ns at tt, ss and ff (mmd bench,
high_ns). In the loop-closed mode at N = 18 the high time is about 12 ring
periods of 222 ps and the low time about 6, 1.33 ns. The LMS takes ``early``
on the falling edge, so the path from that flop to the weights has the low
time, not a whole period, and the SDC must declare the waveform with the high
time of each mode rather than a 50% duty cycle.

Co-simulation wrapper
---------------------

``rtl/portem_cosim.sv`` wraps ``portem_logic`` for ngspice ``d_cosim`` with
one input vector {div_clk, rst_n, early} and one output vector {p[3:0],
code[7:0], band[3:0], step_up, step_down}, because Verilator reorders ports.
Its parameters N, FRAC, BAND, STEP (-1, 0 or +1), GAIN, ACC_PRESET and
P_LATENCY become the register reset values. ``model/cosim.py`` bridges the two
step bits to the nets stepupb and stepdownb, inverted like every other output,
so a deck restores them with kit inverters onto stepup and stepdown.
``cal_clk`` is tied low and dtc_ring is left open, since the preset loop never
runs the gain measurement and the modulator uses GAIN.
The deck has no ``ref_clk`` or ``bus_clk``, so the wrapper sets
PRESET_LOOP, which starts the logic in the lock wait with the loop running on
the forced band and icp, and sets RESET_STAGES to 0, so that the first
divider edge after ``rst_n`` rises already adds frac, as the loop bench
plans. The LMS stays off and the weights stay binary, so the code is exactly
that of a plain gain x (1 - residue) modulator.
