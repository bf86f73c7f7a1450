Portem datasheet
================

Portem synthesises 4.5 to 7.0 GHz from a 250 MHz reference on ASAP7 at
0.7 V. The ring oscillator runs at N + frac/65536 times the reference, with
N from 18 to 28. A first-order accumulator sets the divider's ratio to N or
N + 1 each cycle, and the DTC delays each reference edge by the accumulator's
residue times the DTC gain, so the detector sees almost none of the divider's
quantisation error. So far the datasheet covers the first closed loop: every
analog block exists as a transistor circuit and the modulator exists as
logic. Calibration, the monitor and the register block do not exist yet.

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
   * - ref_clk
     - out
     - buffered reference, the logic's reference clock
   * - div_clk
     - out
     - divider output, the modulator's clock, high for 12 ring periods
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
   * - pfd
     - TSPC tristate detector with a four-inverter reset delay (56 ps reset
       pulse at tt), and two kit flip-flops on ref that sample and resolve fb
   * - cp
     - self-cascoded current-steering pump, four times ibias (8 to 69 uA over
       the icp codes at tt), up sinks and dn sources because the ring's gain
       is negative, replica amplifier on the idle node, 40-fin preset switch
       to vmid
   * - lf
     - 3 kOhm in series with 50 pF, 4 pF across
   * - vco
     - three inverter stages with a 4-bit bank of 58 fF units, split PMOS
       header (200 x ivco fixed, one control PMOS on ctrl)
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

Results
-------

The README holds the table of results, with the run that made each figure.
Every figure comes from the schematic with junction areas and 0.15 fF of
wire on each local net, unless it says estimate.

Known limits
------------

* The ring's fractional gain spans -0.52 to -3.0 /V over the corners (ring
  bench), so the pump current is trimmed against it through icp[3:0] by the
  logic's pump_trim. The model's bandwidth and phase-margin rows judge it.
* The ring current is filtered at Nf's gate (80 kOhm, 30 pF) behind the
  vco's diode. Its line is an estimated 0.43, 0.18 and 0.70 ps at tt, ss
  and ff behind a 5 MHz second-order high-pass (bias noise estimate), but
  3.55 ps at ff in the model bench, whose loop passes more of the filter's
  own noise between its corner and the loop's zero. It is the largest
  line at ff, and the total there is 3.91 ps against the 5 ps limit. A timer
  in the vco shorts the resistor for 0.72 to 0.78 us after en, and the ring
  current is within 0.12% of its settled value at the end of the bias wait
  (hand runs of the bias settle deck at tt, ss and ff, schematic). If en falls
  and rises again within about 4 us, the timer has not cleared and the
  filter can take a few us to settle.
* The pump's steps aim at 1.157 rather than 1.15, so at tt the current of a
  high code lies up to 6% above 6.4 uA x 1.15^icp (pump bench).
* The DTC steps back by 0.0065 LSB (6.6 fs) at the 191 to 192 carry at ff
  (dtc bench), so it is not strictly monotonic there. At tt and ss it is.
* The ring draws its fixed current from the bias block's switched-capacitor
  reference, which takes about 0.1 us to recover from a disturbance. A jump
  of 0.6 ns in the reference's phase moved the ring's period by 1% within
  14 ns (loop bench development run at tt, schematic), so a reference that
  jumps in phase will pull the loop.
