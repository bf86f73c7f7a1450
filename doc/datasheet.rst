Portem datasheet
================

Portem synthesises 4.5 to 7.0 GHz from a 250 MHz reference on ASAP7 at
0.7 V. The ring oscillator runs at N + frac/65536 times the reference, with
N from 18 to 28. A first-order accumulator sets the divider's ratio to N or
N + 1 each cycle, and the DTC delays each reference edge by the accumulator's
residue times the DTC gain, so the detector sees almost none of the divider's
quantisation error.

Every analog block is a transistor circuit. The logic (``rtl/``, top
``portem_logic``) holds the modulator, the sequencer with its band search,
coarse step and pump trim, the LMS, the lock detector, the frequency monitor,
the reference watchdog and the register block (``doc/register_map.rst``).
Before the loop closes, the DTC is closed into a ring at codes 0 and 255 and
counted by the frequency monitor, which gives its gain for the programmed
period. The phase-error monitor and the layout are not built yet, and the
last section lists what else is missing.

Top level
---------

``circuits/portem.sp`` holds the analog blocks. The logic drives it through
kit inverters.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_in
     - in
     - 250 MHz reference
   * - en
     - in
     - enables the bias block
   * - preset
     - in
     - ties ctrl to vmid and steers the pump idle
   * - vstep
     - in
     - vmid level, low 0.30 V and high 0.38 V at 0.7 V (both scale with vdd)
   * - icp0 to icp3
     - in
     - pump current code, 6.4 uA x 1.15^icp at 0.7 V (6.4 to 55 uA)
   * - p0 to p3
     - in
     - divider ratio 16 + p, from the modulator
   * - c0 to c7
     - in
     - DTC code, from the modulator
   * - b0 to b3
     - in
     - ring band, a larger code gives a higher frequency
   * - stepup, stepdown
     - in
     - coarse step of the ring's fixed current, stepup adds 24% and stepdown
       takes 32% (never both high)
   * - ref_clk
     - out
     - buffered reference, the logic's reference clock
   * - div_clk
     - out
     - divider output, the modulator's clock, high for 12 ring periods
   * - dtc_ring
     - in
     - closes the DTC into its calibration ring (high) or passes ref_clk to it
       (low)
   * - cal_clk
     - out
     - the calibration ring divided by 2, counted by the frequency monitor
       (435, 261 and 715 MHz at code 0 at tt, ss and ff, dtc bench)
   * - early
     - out
     - bang-bang sampler, high when the divider edge came first
   * - out
     - out
     - clock output, 20 fF load
   * - vdd, vss
     - supply
     - 0.7 V (5% either way)

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Design
   * - refbuf
     - four non-inverting stages of 2, 4, 10 and 24 fins, edges of 4 to 8 ps
   * - dtc
     - three falling-edge stages loaded by identical switched-capacitor
       cells (bits 0 to 2, 3 to 5, 6 and 7), LSB 1.55 ps at tt
   * - dtc_ring
     - transmission gate from ref_clk to the DTC (1.1 to 2.0 ps), and with
       dtc_ring high a self-resetting pulse ring through the DTC whose period
       is T_fixed + d(code) (T_fixed 1.0, 1.7 and 0.60 ns at tt, ss and ff),
       divided by 2 in a static toggle flop
   * - pfd
     - TSPC tristate detector with a four-inverter reset delay (reset pulse
       of 54, 75 and 40 ps at tt, ss and ff, loop bench), and two kit flip-flops on ref
       that sample and resolve fb
   * - cp
     - self-cascoded current-steering pump, four times ibias (6.4 to 55 uA
       over the icp codes at tt, 5.2 to 43 uA at ss, 8.4 to 72 uA at ff, cp bench), up
       sinks and dn sources because the ring's gain is negative, replica
       amplifier on the idle node, 40-fin preset switch to vmid
   * - lf
     - 3 kOhm in series with 50 pF, 4 pF across
   * - vco
     - three inverter stages with a 4-bit bank of 58 fF units, a PMOS header
       of 50 times the diode that carries ivco (167 to 204 uA), each leg
       degenerated, whose gate sits behind an 80 kOhm, 100 pF filter with a
       self-timed bypass, and one control PMOS on ctrl
   * - mmd
     - four 2/3 cells, the first in TSPC, and an output latch of two kit NOR2
   * - bias
     - Vref/R current for the pump scaled by icp[3:0] in two stages of
       switched mirror legs, switched-capacitor current (C V fref) for the
       ring through one ripple section (the noise filter is at Nf's gate in the
       vco), start-up, vmid at two levels from a buffered divider (source under
       300 Ohm with the preset switch)
   * - outbuf
     - three tapered stages into 20 fF
   * - modulator
     - 16-bit first-order accumulator, p = N - 16 + carry, DTC code
       gain x (1 - residue) with LFSR dither, code and p written on the same
       div_clk edge
   * - other logic
     - sequencer, band search of four binary steps and a fifth count with the
       coarse step at the end bands, pump trim from two counts at two vmid
       levels, the DTC's foreground gain from two counts of its ring, sign-sign
       LMS with one gain for each DTC stage (paused within 2^-6 of an
       integer), lock detector,
       frequency monitor and reference watchdog, and the register block on
       bus_clk (``doc/register_map.rst``)

Results
-------

The figures of this datasheet come from the CI run of commit 3c73940
(``.ci/run`` in a fresh clone, ``signoff run signoff/portem.toml`` whole,
verdict SIGNOFF OPEN). Every built row of the specification is met at tt,
ss and ff in that run but the fractional spur, which the channels within
2^-6 of an integer miss (Known limits). Each figure is
of the schematic with junction areas and 0.15 fF of wire on each local net,
and the table says which are model figures or estimates. The README holds
every row with its bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - lowest frequency, band 0 stepped down
     - 3.042 GHz
     - 3.282 GHz
     - 3.388 GHz
     - ring bench
   * - highest frequency, band 15 stepped up
     - 10.49 GHz
     - 7.89 GHz
     - 13.43 GHz
     - ring bench
   * - closed-loop bandwidth over N = 18 to 28
     - 5.27 to 5.48 MHz
     - 4.74 to 5.46 MHz
     - 5.15 to 5.44 MHz
     - model bench
   * - phase margin, lowest
     - 59.2 deg
     - 58.8 deg
     - 55.3 deg
     - model bench
   * - jitter, worst channel
     - 2.97 ps
     - 3.46 ps
     - 3.80 ps
     - model bench, estimate
   * - fractional spur, worst of nine channels (row at most -35 dBc)
     - -29.7 dBc
     - -33.8 dBc
     - -32.4 dBc
     - model bench
   * - lock time, worst of nine channels
     - 10.7 us
     - 10.9 us
     - 10.8 us
     - model bench
   * - settling error over the last 64 cycles
     - 3.79 ps
     - 5.08 ps
     - 4.90 ps
     - loop bench, settling run
   * - power in lock
     - 9.36 mW
     - 7.77 mW
     - 10.51 mW
     - loop bench, ten cycles on transistors

The spur and lock time are the worst of nine channels: the LMS channel
N = 23 + 19661/65536, 1/2 + 1/256, and 2^-7, 2^-13 and 1 - 2^-16 from an
integer at N = 18 and 28, each read over 102.4 us after the LMS (or its
pause) with the DTC's worst seed (design review R29, R45 to R49). The LMS
channels read -47.3 to -57.2 dBc and the LMS error at most 0.99%.

Known limits
------------

* A channel within 2^-6 of an integer keeps the foreground gain with binary
  stage weights, and with the worst DTC seed its spur reads -29.7, -33.8 and -32.4 dBc at
  tt, ss and ff (model bench), over the -35 dBc row, because the stages'
  mismatch stays in its codes. Such channels lock at their programmed
  frequency within 10.9 us. The row stands in ``signoff/pending``.
* The ring's fractional gain spans -0.67 /V (ss) to -2.97 /V (ff) over the
  sixteen bands, and band 0 stepped down reaches -3.72 /V at ff (ring
  bench). The logic's pump_trim sets icp[3:0] against it, and Icp R abs(kf)
  at the lock point lies between 0.082 and 0.095 V on every integer channel
  (model bench).
* The worst jitter is 3.80 ps at ff, N = 18, where the DTC's residue gives
  2.73 ps against its 0.3 ps budget line and the loop filter's resistor
  2.57 ps against its 0.7 ps line, because N = 18 to 21 lock on band 0
  stepped down with kf near -4.3 /V (model bench, estimate). The jitter row
  is met, and both lines stand in ``signoff/pending``.
* The ring current is filtered at Nf's gate (80 kOhm, 100 pF) behind the
  vco's diode, and its line is 0.31, 0.27 and 0.36 ps at tt, ss and ff
  (model bench, estimate, 0.25 ps at ss in the run above). A timer in the vco shorts the resistor for 0.72
  to 0.89 us after en, and the ring current is within 0.002% of its settled
  value at the end of the bias wait (hand runs of the bias settle deck at
  tt, ss and ff, schematic). If en falls and rises again within about 4 us,
  the timer has not cleared and the filter can take a few us to settle.
* The ring's header does not stay saturated at ss. With band 15 at ctrl
  0.25 V, Nf gives 0.87 of its saturated current (hand runs of the header).
  The ss range rows are met on it.
* The pump's steps average 1.154 at tt rather than 1.15, so icp 15 gives
  54.9 uA against 52.1 uA for 6.4 uA x 1.15^15 (cp bench). Its up and dn
  currents differ by up to 5.5% over 0.25 to 0.42 V (ss), and its net
  charge is zero at a phase error of 11.2 to 12.7 ps with the calibration
  ring's pass gate in the reference path (loop bench, pump transfer run).
* The DTC steps back by 0.0065 LSB (6.6 fs) at the 191 to 192 carry at ff
  (dtc bench), so it is not strictly monotonic there. At tt and ss it is.
* The ring draws its fixed current from the bias block's switched-capacitor
  reference, which takes about 0.1 us to recover from a disturbance. A jump
  of 0.6 ns in the reference's phase moved the ring's period by 1% within
  14 ns (loop bench development run at tt, schematic), so a reference that
  jumps in phase will pull the loop.

Not built yet
-------------

Each of these stands in ``signoff/pending`` with its reason:

* the phase-error monitor (``circuits/pem.sp``, its logic and its bench)
* the monitor bench, with band 15 forced at N = 18 from a locked state
* the flow for the logic at slow and fast corners, with its setup, hold and
  routing rows
* the layout and the fault on it
* pump mismatch over fixed seeds, the crossings of slow and fast corners,
  and the rerun of every margin with wire loads doubled
* a datasheet row for every figure of the specification
