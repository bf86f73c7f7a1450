Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan, working concrete cases by hand. The table keeps
each fault they could show, how the plan was changed, and the bench or run
that now covers it. A case marked *not built yet* names the bench that will
cover it; that bench does not exist yet, and the case stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ring's control device is a PMOS header, so frequency falls as
       ctrl rises. With the detector's up wired to the pump's source, a
       leading reference drives ctrl up and the ring slows, so ctrl runs to
       a rail within 0.2 us.
     - blocks lock
     - Kvco is negative. The pump sinks current from ctrl on up and sources
       it on dn.
     - ``correction_sign`` of the loop bench on transistors (rows
       correction_typical, correction_corners)
   * - R2
     - With ivco a voltage over an ideal resistor, the fast corner's 0.8
       resistor and capacitor scales lift the bottom band from 3.6 to about
       4.9 GHz, so N = 18 has no band.
     - misses range_low
     - The ring's fixed current comes from a switched-capacitor reference
       (I = C V fref), so the ring's I/C ignores cap_scale. The pump keeps
       Vref/R, so Icp R ignores res_scale.
     - ring bench at ss and ff. The ring bench feeds ivco with 50 uA times
       cap_scale, the reference's defining property; the crossing runs with
       the bias block driving the ring are not built yet.
   * - R3
     - At ss the cascoded pump holds only 0.23 to 0.43 V, and a 10% fine
       range over that window leaves gaps between the fastest bands.
     - misses band_overlap
     - Control window 0.25 to 0.42 V, fine range over 15% per band inside
       it, Icp R cut to about 0.12 V.
     - ring bench, which sweeps ctrl over the window only
       (``band_overlap_pct``)
   * - R4
     - A 2 mW ring needs FoM -160.5 dB for its 1.2 ps share; at -150 dB the
       total reaches 4.9 ps at ss.
     - no jitter margin
     - Ring budgeted at 8 mW, total 2.6 ps.
     - model bench: jitter row and the ring phase-noise estimate of
       model/ring_noise.py (FoM_osc of -145 to -148 dB, estimate, so the
       ring's share is above its 2.4 ps line)
   * - R5
     - Two DTC stages differ by about 6% at one sigma of mismatch, leaving a
       3.1 ps fundamental after one gain fit (about -27 dBc at 4.5 GHz).
     - misses fractional_spur
     - One LMS gain for each loaded DTC stage, a 0.6 ps budget for the
       nonlinearity's fundamental.
     - model bench: DTC over three mismatch seeds (model/dtc_mismatch.py,
       worst fundamental after a per-stage fit against the 0.6 ps budget)
       and the spur row
   * - R6
     - The monitor bench at 4096 cycles is about 16 hours of transistor
       time, the transistor settling run 45 to 60 minutes a corner.
     - breaks the CI limit
     - Monitor bench at mon_length 32. Settling run with one behavioural
       edge source for ring and divider and a step of about 10 ps between
       reference edges.
     - wall times of CI and of each bench in the README
   * - R7
     - The binary search never counts the band it ends on, so at ss with
       N = 26.4 it ends 9% away on band 0.
     - blocks lock
     - A fifth count of the neighbouring band, keep the nearer,
       search_fail beyond the kept band's fine range.
     - logic bench: fifth count at ss on N = 26.4, acquisition cases, and
       the logic fault that drops the fifth count
   * - R8
     - The sampler's static offset makes early one-sided, and at an integer
       or near-integer fraction every update pushes the gain to a limit.
     - false cal_fail
     - early is debiased by its running mean, updates pause within 2^-6 of
       an integer, cal_fail only at a limit while the residue excites.
     - logic bench: R8 cases at an integer and a near-integer fraction
       with 2.6 ps of sampler jitter
   * - R9
     - early changes tens of ps after ref_d, where the next div_clk edge
       can land, so LMS pairs early with the wrong code (254 of 256 cycles
       at a fraction of 1/2 + 1/256).
     - misses lms_convergence
     - A second flop on ref_d resolves early, read on the falling edge of
       div_clk (divider output high for at least 1 ns), paired with the
       code that served that edge.
     - logic bench at 1/2 + 1/256 and the model's LMS row. The
       divider's high time is printed by the mmd bench (``high_ns``).
   * - R10
     - The search probes the band above the target, up to 11% faster. A
       first divider cell rated only for 7.25 GHz drops cycles there and
       steers the search the wrong way.
     - blocks lock at ss
     - Every divider cell is rated for the ring's top band with ctrl at its
       limit, plus 10%, at every corner.
     - mmd bench (``speed_margin_pct``, project row divider_speed). The
       first loop on transistors found the first cell dividing by one at
       5.7 GHz, below the range the bench had checked, so the bench also
       walks every ratio at the ring's lowest frequency (project row
       divider_low).

Second review
-------------

A second reading of the plan and the specification, again without
simulation, gave four more cases. Each held for the plan as written. The
LMS, sequencer, band search, lock detector and the model are not built yet,
so each rule below was carried into the part's description and the case
stood in ``signoff/pending`` until its bench existed. The logic now holds
every fix below but S1's trimmable delay, and S3's filter is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 15 mV offset in a pump mirror makes UP and DN differ by about 15%,
       so the loop settles about 12 ps off zero, and the sampler's setup
       time adds its own offset. At 4.5 GHz a 1% gain error moves edges by
       only 1.1 ps against 2.6 ps rms jitter, so early never changes, its
       debiased mean is zero, LMS stops about 5% off, and cal_fail stays
       low because no gain limit is reached.
     - misses lms_convergence
     - A trimmable delay ahead of the sampler is adjusted until early
       averages near one half, before and during LMS. cal_fail is raised
       when early stays constant over a set number of updates.
     - The offset is taken up in the logic instead of a trimmable delay: the
       LMS learns a signed offset and the modulator lifts the DTC code by it
       on random edges, so the sampler decides at the loop's zero (failure
       note on the one-sided early bit). Logic bench cases S1 (12 ps offset
       with 2.6 ps of jitter, calibrates), the ss sampler offset with the
       pump's mismatch (gain within 1% by 200 us), and a 40 ps offset beyond
       the lift's 16 LSB (cal_fail); the model bench's LMS row with the
       pfd's measured sampler offset and the pump's measured mismatch. Not
       yet built: pump mismatch seeds on the cp bench.
   * - S2
     - Cold start at N = 20 and a fraction of 2^-7 with the gain 10% off.
       The fraction lies within 2^-6 of an integer, so LMS stays paused
       and the gain is still 10% off at 200 us, leaving a sawtooth whose
       fundamental gives about -20 dBc at 1.95 MHz. About 3% of all
       fractions behave so, and a model bench at any other fraction passes.
     - misses fractional_spur
     - Replaced by R46 and R47: before the loop closes, the DTC is closed
       into a ring at codes 0 and 255 and counted by the frequency monitor,
       the gain is worked out for the programmed period, and the LMS pauses
       within 2^-6 of an integer.
     - logic bench case S2 (N = 20 + 2^-7 from a gain 10% off, gain within
       1% at 200 us, every 256-cycle window in lock within 40 ppm of the
       programmed ratio) and the near-integer cases
   * - S3
     - The ring's frequency follows the fixed current from ivco, yet the
       model takes noise only from the ring, DTC, detector and pump. One
       100 uA reference device at 125 C with gm/ID = 10/V gives a relative
       current noise of 2.2e-15 /Hz, and with 80% of the ring current fixed
       a 4 MHz loop leaves about 3.7 ps rms, 5.9 ps in all against 5 ps.
     - misses jitter
     - A bias noise bench at each corner feeds ivco and ibias noise into
       the model's jitter, with its own budget line. ivco is filtered well
       below the loop bandwidth where that is needed.
     - The model bench takes ivco's and ibias's noise from the bias
       block's .noise at its corner and carries them as the bias_ivco and
       bias_ibias lines of its jitter by source, and the vco's header and
       filter as the ring_header line. ivco is filtered behind the vco's
       200 uA diode (R17, R41). The jitter row is met at every corner, and
       the ring current's line (ring_header with bias_ivco) is under its
       0.8 ps at tt, ss and ff.
   * - S4
     - A ring that tops out at 7.15 GHz asked for 7.22 GHz. The search
       misses by 8%, under the 15% fine range, so search_fail stays low,
       yet only half the fine range lies above mid-control. The loop rails
       ctrl and slips cycles, each 64-cycle window counts 63 or 64, and lock
       is reported while loss of lock, needing an error of two, never comes.
       A dead pump after a close search looks the same.
     - false lock
     - The lock detector carries the count difference across windows and
       requires the running total to stay within one count. The search
       compares its miss with the reach from mid-control, half the fine
       range, before it keeps a band.
     - logic bench cases S4 (no lock 1% off frequency, no lock with a dead
       pump) and R14 (request outside every band)

Review after the first loop
---------------------------

The first loop on transistors was read as a design review reads a design
(netlists, benches, failure notes and the ring's tuning data), and the plan
was then reviewed again by hand and with a small script of the closed loop.
The entries below use the review's numbering. The monitor bench (R15) is
still open and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - kf runs from -0.46 to -0.63 /V at ss and from -2.4 to -3.3 /V at ff,
       so with a fixed Icp R of 0.12 V the loop spans about 2 to 16 MHz.
     - misses bandwidth and phase margin
     - icp[3:0] trims the pump current after the band search from two
       counts at two vmid levels.
     - cp bench (trim_ratio, trim_step_max, trim_step_min), the model's
       bandwidth and phase-margin rows over every channel, logic bench trim
       cases
   * - R12
     - A trim aimed at the crossover lands the closed-loop bandwidth at 1.6
       times it, up to 7.5 MHz at ff, and one count at ss is 17% of the
       count difference.
     - misses bandwidth
     - Icp R abs(kf) between 0.066 and 0.11 V on every channel, counts of
       about 512 cycles, the model locking every integer channel.
     - model bench, every integer channel N = 18 to 28 with the band and
       icp that the logic chose (bandwidth_min_mhz, bandwidth_max_mhz)
   * - R13
     - ctrl follows vmid through the preset switch and the filter with a
       time constant of 150 to 500 ns, yet the second count started after
       64 ns.
     - misses bandwidth
     - vmid's source near 300 Ohm and a trim_wait of five time constants.
     - cp bench through one vstep at icp 0 (vstep_settle, own row), logic
       bench trim_wait cases
   * - R14
     - One band spans 9% at ss and 66% at ff, so a fixed search threshold
       flags the ff low channel and passes a request that cannot lock at ss.
     - false search_fail
     - search_fail decided after the trim against the kept band's reach.
     - logic bench: request outside every band and the ff low channel
   * - R15
     - Four bands off is inside one band's reach at tt and ff, so the loop
       relocks and the monitor never flags.
     - monitor bench cannot flag
     - N = 18 with band 15 forced.
     - not built yet: monitor bench
   * - R16
     - CI took about 175 CPU minutes, 95 of them in the loop bench, so on
       two cores it would pass 120 minutes.
     - breaks the CI limit
     - Settling run and runs on transistors side by side, xtrtol=7 in the
       co-simulated decks, KLU, starts from stored states instead of
       settling from rest, shorter ring, dtc and mmd benches, and the
       settling run's step up to 100 ps between guarded edges.
     - CPU minutes of each bench in the README's run-time table (about 132
       in all in this landing's CI run, loop 19 to 21 a corner)
   * - R17
     - The ring current's ripple filter puts about 33 ps rms on the output
       at ss (bias .noise, estimate).
     - misses jitter
     - A filter whose own noise fits a 0.8 ps line.
     - The ring current is filtered behind the vco's diode, at Nf's gate
       (80 kOhm and 100 pF), with a self-timed bypass that starts it within
       the bias wait, and the diode runs 200 uA at a degenerated gm/ID of 6
       to 12.5 (R27, R41). The model bench takes the bias block's .noise at
       every corner and prints the line of the header and the bias block
       together (jitter_ring_current_ps), under 0.8 ps at tt, ss and ff
       (README results, model bench, estimate)
   * - R18
     - The runs on transistors stopped with "timestep too small" at
       vpreset#branch, at different times in different runs.
     - blocks every loop row
     - Every bench input through 1 kOhm, xtrtol=7, no start under uic (see
       the failure note on the loop's transistor runs).
     - loop bench at tt (count_typical, correction_typical, power)
   * - R19
     - The co-simulation build and three hand decks named the kit by an
       absolute path.
     - CI fails elsewhere
     - Every kit file from PDK_ROOT through model/kit.py; a missing kit
       fails with its name.
     - tests/test_kit.py with the kit name nokit
   * - R25
     - The ten-cycle run started out of lock: its ring ran at 181 to 195 ps
       against a 172 ps fit from an ideal ivco.
     - count and sign from an unlocked loop
     - Ring fit from the bias-fed ring, a pre-roll with preset held until
       the period settles within 0.1%, ref_d placed on the divider edges,
       and the bench fails when the run's phase error leaves 20 ps.
     - loop bench at tt (``lock_error_transistors_ps``)

Review of the phase-error monitor
---------------------------------

The phase-error monitor was added to the plan before its design, and one
more reviewer worked cases by hand from the kit's cell netlists and timing
tables. Of its five entries only R22's register clock and watchdog are
built so far, in the logic. The monitor itself (``circuits/pem.sp``, its
logic and its bench) is not built yet, so the rest stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The later edge reached 16 clock pins through an AND two taps after
       the earlier edge entered the line, and the sign flop was clocked by
       the first tap, so +5 ps and -5 ps both read +2 taps and any error
       under one tap read 0.
     - reading meaningless in lock
     - One signed line started by up through an offset of eight taps and
       sampled by dn through matched cells, the zero code measured at each
       corner, and the sampling edge dithered in quarter taps.
     - not built yet: pem bench, code against known errors of both signs
   * - R21
     - With one inverting stage a tap, the taps rest at 1010..., and every
       flipped pair keeps the count of ones at 8.
     - count stuck at 8
     - Odd taps re-inverted, so the code is a true thermometer.
     - not built yet: pem bench code sweep
   * - R22
     - With the reference stopped, everything on ref_clk freezes, lock
       stays high and the registers cannot be read. With the divider
       stopped, every read returns the last code from lock.
     - lost reference or divider goes unseen
     - Registers on bus_clk, a watchdog on div_clk that raises
       loss_of_lock and ref_lost, and a fresh bit that toggles on every
       sample of the monitor.
     - logic bench case on loss and return of the reference; the fresh bit
       is not built yet
   * - R23
     - The whole monitor, about 460 devices with its flip-flops, would
       double the settling run's CPU time.
     - breaks the CI limit
     - Only its input gates and their first fan-out load up and dn in the
       pfd and cp benches and the settling run.
     - not built yet: README CPU table once the monitor exists
   * - R24
     - A loaded tap is 6.7 ps at ff and 11.7 ps at ss, so 16 taps span
       95 ps at ff and a limit in taps has no fixed meaning.
     - misses range at ff
     - 24 taps, and a cal mode that runs the line as a ring counted by the
       frequency monitor.
     - not built yet: pem bench range at ff, logic bench cal case

Review of the logic and the model
---------------------------------

The logic, the model, the loop-gain trim and the loop bench at three corners
were read as a design review reads them, by four reviewers who each took one
part, with hand calculation, short Icarus runs of copies of the logic and
short ngspice runs of the vco with its load at ff. R26 to R28, R38 and R40
to R42 were built with the ring's fixed current and its coarse step, and R29
to R37 and R39 with the model, the logic and the loop bench after it. The
monitor bench (R30, R44) and the flow (R37, R43) are not built yet and stand
in ``signoff/pending``. R45 to R49 are built, and the spur of the channels
where the LMS pauses stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The ring bench, the model's ring sweep and the ring noise estimate fed
       the vco an ideal 50 uA x cap_scale, while the bias block gives
       C V fref, which follows vdd (41.4 uA at ff). On the real current
       band 0 at ff ran at 4.49 to 4.50 GHz against the 4.5 GHz row.
     - misses range_low and phase margin at ff
     - Every measurement of the ring feeds it from the bias block, with the
       header filter started at its settled level and left free, and the
       bands are recentred.
     - ring bench fed by the bias block at tt, ss and ff (range_low, range_high, band_overlap); model bench ring tables and rows; the loop bench's fits, with the filter's gate free and its drift printed
   * - R27
     - The header's diode ran 50 uA at gm/ID 16 to 22, so 15 mV on it alone
       moved band 0 at ff from 4.39 to 3.43 or 5.48 GHz, and no mismatch
       run covered the ring or the bias block.
     - misses range with mismatch
     - A 200 uA diode with 300 Ohm of source degeneration on it and on every header leg in proportion, and an 8:1 bias mirror of long degenerated devices, so the degenerated gm/ID is 6 to 12.5; a coarse step covers what is left.
     - ring bench offset rows of our own (range_low_offset, range_high_offset) at every corner, and its fixed-seed run of the bias block and ring at tt (four seeds)
   * - R28
     - The ring noise estimate held the header filter's gate with a source,
       so the filter resistor and the diode dropped out of FoM_osc.
     - wrong fom_osc
     - FoM_osc is the vco cell as drawn, filter and diode in, with only the
       bias block's own noise on its line.
     - model bench (fom_osc, stretch row), ring noise estimate fed by the bias block with no source on the filter node (ring phase-noise note)
   * - R29
     - The spur came from one channel, N = 23 + 19661/65536, whose DTC
       fundamental lies at 75 MHz where the loop takes off 41 dB, and bins
       under 244 kHz were dropped. A channel whose fraction times fref is under
       about 4 MHz passes the fundamental unfiltered, about -40 dBc at 7 GHz
       with the worst seed.
     - wrong fractional_spur
     - The spur row is the worst over the channels that stress it, resolved to
       10 kHz.
     - model bench at tt, ss and ff: fractional_spur as the worst of a fraction
       near an integer inside the bandwidth, 1/2 + 1/256, N = 18 and 28 with a
       full fraction and the LMS channel, each after LMS with the DTC's worst
       seed, and the spur of each printed. The set holds 2^-7, 2^-13 and
       1 - 2^-16 at N = 18 and 28 (R49); its paused channels miss the row
       (signoff/pending, failure note on the paused channels' spur)
   * - R30
     - In lock the monitor's count and the true value are both 4096, so a
       monitor that counted ref_clk, or a window one cycle short, read 0%
       error. Nothing required mon_flag ever to rise, so a flag stuck at 0
       passed.
     - a check that cannot fail
     - The accuracy is read with the loop open at several frequencies against
       the model's own edges, and in lock. A logic bench case requires the
       flag, and the monitor bench runs the logic on its real clocks.
     - model bench at tt, ss and ff (monitor_accuracy from monitor_error_pct
       with preset held and the band forced at three frequencies and in lock,
       monitor_false_flags in lock), logic bench case with band 15 forced at
       N = 18 and mon_length 4, which requires mon_flag. A window one cycle
       short reads 0.024%, inside the row's 0.05%, so nothing catches it
       yet (signoff/pending). Not built yet: the monitor bench
   * - R31
     - step_error_pct compared the settling run with a separate step model that
       carried the pump's offset and delay, while the edge model that gives
       lock time, LMS, spur and monitor had an ideal pump and missed the
       transistors by 18.8 to 22.5%.
     - model_agreement judges a model that gives no row
     - One model. The edge model carries the pump transfer run's gain,
       zero-charge offset and delay, and its own phase step is compared with
       the settling run.
     - loop bench at tt, ss and ff (model_agreement, step_error_pct of the edge
       model), and the failure note on the model against the settling run,
       which explains why the settling run's mean error lies under the pump's
       offset. The model bench runs the same pump transfer (model/pump_transfer.py)
       from its own settled bias state, so its lock time, LMS, spur and
       monitor come from that pump too
   * - R32
     - correction_sign read +1 whenever the lead cycle's charge was below zero,
       so a pump that delivers nothing passed about half the time, and
       count_error and correction_sign had no test of their own.
     - correction rows pass on a dead pump
     - The sign counts only when the lead's charge exceeds four times the
       spread of the cycles before it and half of Icp times the 20 ps lead,
       with Icp taken from the trimmed code. Otherwise it reads 0.
     - tests/test_measure.py (right sign, wrong sign, a dead pump, each
       threshold, miscounted cycles, garbled input), tests/test_loop_runs.py
       (the lead charges of the CI run of 53c3155, -0.22 to -0.74 fC, clear
       both thresholds by 1.9 to 2.2 times at every corner and read 0 without
       the lead), loop bench at ss (the lead's -0.738 fC against a threshold of
       0.348 fC, sign +1), correction rows at every corner
   * - R33
     - Neither fault failed a row of the model. icp3_leg_weight failed
       trim_step_min on the cp bench, and its effect on the model's bandwidth
       at ss (about 3.5 MHz by hand) was not judged.
     - short fault list
     - A circuit fault whose named row is a model row.
     - fault icp3_leg_fins, the icp3 leg of the pump scaling with 4 fins in
       place of 42, which names bandwidth_low and reruns the model bench at
       every corner. On a patched copy at ss the model bench took bandwidth_low
       from 4.74 MHz (CI run of 53c3155) to 3.19 MHz at N = 19 with icp 12, and
       trim_product_low to 0.054 V. The icp3_leg_weight patch took
       bandwidth_low only to 3.64 MHz, which still meets the row
   * - R34
     - With the reference stopped, the LMS kept updating on a frozen early bit,
       and after 80 to 110 us its running mean went one-sided and set cal_fail.
       The bench's outage lasted 4 us.
     - false cal_fail after an outage
     - The LMS pauses while ref_lost is set.
     - logic bench case with a reference outage of 120 us, which must relock
       with no cal_fail
   * - R35
     - Each retry cleared search_fail and trim_fail when the trim started, so
       for a request that no band reaches the flag read 0 on 21% of cycles, and
       the bench ORed every status read.
     - a failing search read as a pass
     - Both flags stay set until enable is cleared (search_fail until lock,
       R42), and the bench checks the last status read of each case.
     - logic bench, every case on its last status read (request beyond the
       stepped range)
   * - R36
     - The sampler-offset case at N = 28 + 65535/65536 failed at 12 ps and was
       changed to 4 ps, S1 accepted cal_fail, and the fifth-count case kept the
       same band with or without the fifth count.
     - a miss hidden in the logic bench
     - The 12 ps case returns and is listed as a miss while it fails, S1
       requires the gain within 1%, and the fifth-count case moves to a channel
       where the binary search alone ends one band off.
     - logic bench cases, and the fault band_search_no_fifth_count caught by
       the fifth-count case
   * - R37
     - The modulator's code path is 445 gate levels after a plain synthesis,
       and div_clk runs at 250 MHz in lock but about 420 MHz during the search
       at ff and 670 MHz with band 15 forced at N = 18.
     - likely negative slack
     - div_clk is constrained at its highest frequency in each mode in which
       its logic acts. What acts only in lock (the modulator's code path and
       the LMS) is held or clock-gated outside it.
     - the logic's hold outside lock (logic bench, make rtl) and the clock
       table of doc/register_map.rst. Not built yet: the flow bench's setup and
       hold slack
   * - R38
     - The ring current's line was 3.55 ps of the 3.91 ps jitter at ff, and
       1.56 ps at tt, against its 0.8 ps budget line.
     - no jitter margin at the hot crossing
     - The matching sizing of R27 serves the noise too, and the budget line
       stays 0.8 ps.
     - model bench jitter by source at every corner, ring current line (jitter_ring_current_ps) of the header and the bias block
   * - R39
     - The bias noise note, the ring phase-noise note, the datasheet and the
       comments of cp.sp and lf.sp gave figures of earlier designs, such as a
       40 uA pump and no calibration or registers.
     - documents contradict the runs
     - Each is rewritten from the runs that now stand.
     - the datasheet and the sizing comments of cp.sp and lf.sp from the CI run
       of 53c3155 (pump 6.4 to 55 uA at tt), and the bias noise and ring
       phase-noise notes rewritten with the rebuilt header
   * - R40
     - 15 mV on the header pair alone left out the bias block's own mirror
       (gm/ID 18, about 27% more), and the header has only about 0.185 V at
       ss.
     - misses range with mismatch
     - 15 mV in the hurting direction on every pair that carries ivco, a
       header that stays saturated at ss, and a signed coarse step that the
       search uses at the end bands.
     - ring bench offset rows at ss and ff, with the offset on the bias amplifier's pair, the bias mirror and the header's diode with its legs; the header is still out of saturation at ss (failure note on the ring header's headroom)
   * - R41
     - The ring current's line is the filter resistor's thermal noise and
       goes as gm/ID over C sqrt(R), so a larger diode current alone barely
       moves it.
     - line stays near 3 ps
     - The larger diode's gm settles a larger filter capacitor within the
       same start-up.
     - bias settle deck at tt, ss and ff (ring current within 0.002% at the bias wait); model bench ring current line (bias noise note)
   * - R42
     - With the offset, ff N = 18 showed only as search_fail, and stepping
       and searching again would take about 19 us against 15.
     - misses lock_time, false search_fail
     - The step switches at the header within the count wait. A search that
       ends on band 0 or 15 also counts that band stepped, and keeps the
       count whose miss is smaller once weighted by the band's reach on its
       side of vmid low (the fifth count too). search_fail is raised only
       with the step used, and held until lock or enable is cleared.
     - logic bench end-band cases, ff N = 18 on the ring with the offset that raises ivco (locks on band 0 stepped down, frequency checked whenever lock is asserted) and ss N = 28 + 65535/65536 on the ring with the offset that lowers it (locks on band 15 stepped up, frequency checked whenever lock is asserted), the request beyond the stepped range read on its last status, and the model bench's channels at ff, which lock N = 18 to 21 on band 0 stepped down
   * - R43
     - With the offset, div_clk reaches 790 to 910 MHz at ff, N = 18. The early
       bit goes from div_clk's falling edge to its next rising edge, and the
       mmd's output is high for about 12 ring periods, so that path has 1.33 ns
       at N = 18 in lock.
     - the flow can pass failing paths
     - div_clk's highest frequency comes from the ring bench's offset rows, and
       its real waveform is declared in the SDC for each mode.
     - the clock table of doc/register_map.rst (ring bench offset rows, mmd
       bench high time). Not built yet: the flow bench
   * - R44
     - The whole IP on transistors costs about 11 CPU seconds a nanosecond, so
       a monitor bench that starts with a bus write and a band switch would
       take some 52 CPU minutes.
     - breaks the CI limit
     - The monitor bench starts from the ten-cycle run's locked state,
       band_force acts in any state, and mon_length is 4, about 15 CPU minutes
       at tt.
     - logic bench case on band 15 forced from lock with mon_length 4. Not
       built yet: the monitor bench
   * - R45
     - At ff, N = 20 + 64/65536 locks at 11 us but runs at 20.0635 x fref
       (0.31% high) until about 145 us with lock asserted, because the
       near-integer rule calibrates 1/16 away from the programmed fraction.
     - misses lock_time, lock asserted off frequency
     - The output never runs at another fraction while lock is asserted, and
       near-integer channels calibrate for their own fraction (R46 to R49).
     - rtl/fraction_offset.sv is gone, so the modulator always runs the
       programmed fraction. Every acquisition, end-band and near-integer case
       of the logic bench checks the output frequency in every 256-cycle
       window while lock is asserted (40 ppm); R42 ss N = 28 + 65535/65536,
       the listed miss before, passes
   * - R46
     - The DTC's error sits in the reference path, so inside the bandwidth,
       where every near-integer tone lies, a gain error e gives about 20
       log10(e) dBc. A gain 10% off gives -20 dBc.
     - misses fractional_spur by 15 dB
     - A channel that the LMS cannot follow takes its gain, within about 1.5%,
       from a foreground measurement of the DTC's delay against the reference
       (the DTC closed into a ring at two codes and counted by the frequency
       monitor), scaled to the programmed period.
     - rtl/dtc_cal.sv and circuits/dtc_ring.sp: the DTC closed into a pulse
       ring at codes 0 and 255, divided by 2 and counted over 1024 reference
       cycles each during the bias wait, search and trim (dtc bench row
       dtc_ring_scale, the ring's delay per code within 0.5% of the loop's).
       Logic bench near-integer cases at tt, ss and ff (gain within 1.5%,
       frequency in lock). The model bench reads the measured gain within
       1.5% on every paused channel, but their spur misses the row, because
       binary stage weights leave the DTC's stage mismatch (signoff/pending)
   * - R47
     - Near an integer the early bit shows the gain error only for about 25
       cycles after each wrap, so the LMS's coarse phase sees half a wrap at
       2^-13 and its steps random-walk about 6%.
     - misses lms_convergence with cal_fail clear
     - The LMS pauses only within about 2^-8 of an integer, where R46's gain
       serves.
     - built with the pause within 2^-6: at N = 20 + 2^-7 the LMS walked a
       measured gain 5.8% off even without its scale step (failure note on
       the LMS's near-integer walk). Logic bench case S2; the model bench's
       LMS error over the channels where it runs
   * - R48
     - A dither on the accumulator's input also moves the divider's edges, so
       the DTC would have to span 1 + D output periods (444 ps against 259 ps
       at ff for a full dither), and the ratio would span 17 to 30.
     - needs more DTC range than there is
     - The accumulator takes no dither, and R46's measurement serves instead.
     - the modulator dithers only the DTC code (rtl/modulator.sv), so dtc_range
       holds
   * - R49
     - At 1 - 2^-16 the edge model's gain fit raised, the residue helper
       rejected a modulus of N - 1, and the spur window started at 244 kHz, so
       a 30.5 kHz tone was never measured.
     - built checks blind to near-integer channels
     - The gain comes from the stage weights, the spur window is at least 100
       us, and the model runs fractions from 2^-7 to 1 - 2^-16 at N = 18 and
       28.
     - model/edge.py reads the gain from the stage weights and the gain in use
       where the residue spans under a quarter period, takes a modulus of N - 1,
       and reads the spur over 102.4 us from 19.5 kHz. Tests in
       tests/test_edge_channels.py; the model bench's channel set
