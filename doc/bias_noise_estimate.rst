Bias noise on the ring's fixed current and the pump reference
=============================================================

The ring takes most of its current through the header Nf and the step legs,
which mirror ivco from the vco's diode Nd. ivco is made by the
switched-capacitor reference in the bias block: two interleaved 133 fF
plates deliver C V fref into x, which the loop amplifier holds at vdd/2
through Nsink, and Nivco copies Nsink's current eight times over into ivco
through one 30 kOhm, 200 fF section (26 MHz) against the reference's
ripple. Nsink and Nivco are long (l=100n) and degenerated (4 kOhm and
500 Ohm), and Nd and every header leg carry a source resistor of 300 Ohm
over their ratio to Nd, so that the pairs that carry ivco hold the ring's
range under a 15 mV offset. The sizes and their reasons are in
circuits/bias.sp and circuits/vco.sp.

Between Nd and Nf's gate sits the header filter, Rhold into Chold (returned
to Nf's source). Every device up to and including Nd puts relative current
noise on ivco that is far above what the ring can take, so the filter's
corner lies far under the 5 MHz loop. Above the corner, the filter
resistor's own thermal noise falls as 1/f^2 and is the largest source left
on the ring current. The fast start (a transmission gate across Rhold,
closed by a timer for the first 0.7 us or so after en) lets Nd's gm settle
the filter within the sequencer's bias wait. The start and its runs are in
the failure note on the ring filter.

The ring current's noise reaches the jitter on two lines of the model.
Everything inside the vco (the diode, its source resistor, the filter, the
fast start, the header legs and the step) belongs to the vco as drawn, so
the ring noise estimate counts it, and the model carries it as
ring_header. What the bias block adds is this note's subject, the
bias_ivco line. The two together are the ring current's line, which the
jitter budget gives 0.8 ps.

The pump's reference ibias is vdd/2 over Rsense, scaled by icp[3:0] in two
stages of switched mirror legs. The pump passes its noise to ctrl only while
it is on, for about the detector's reset pulse in each reference cycle.

All noise figures here are estimates from simulated sensitivities and device
noise, on the schematic of circuits/bias.sp and circuits/vco.sp.

How it is run
-------------

The model bench calls ``model.bias.noise()`` at the corner that signoff
sets, and ``python3 tools/bias_noise.py CORNER`` runs the same by hand under
build/bias_noise/CORNER.

1. The operating point comes from model/ring.py's calibration, which the
   ring sweeps start from. One clocked run at 250 MHz (through 100 Ohm,
   60 ps edges) finds the mean of the ring loop's gate, with the block
   loaded at ivco by a copy of the vco's header (``header_lines()``, read
   from circuits/vco.sp, with Nf's drain held at 0.64 vdd, where the ring
   holds vring). In a held block a resistance from vdd to x then stands for
   the switched capacitors, scaled until the gate sits where the clocked
   run had it. Here that resistance's current becomes a DC current into x,
   so the clocked run serves the ring sweeps, the ring noise estimate and
   this note alike.
2. .noise from 10 kHz to 100 MHz of the held block, with the pump at ibias
   (icp 8), gives the noise of Nf's drain current and the current into the
   pump's reference.
3. Every device and resistor of the header copy is taken out of the first,
   in power, because the ring noise estimate counts the vco as drawn. What
   is left is the bias block's own, given as a current at ivco with the
   same relative noise.
4. The ring's sensitivity (df/f)/(dI/I) comes from model/ring.py's sweep,
   with 5% of ivco added at ivco's node, at the measured point nearest the
   lowest and the highest channel's lock point. The larger of the two is
   used on every channel.

Results
-------

The figures come from the model bench runs of this branch at each corner
(``signoff sim``, schematic of the ring-path circuit with the 200 uA
diode).

.. list-table:: The bias block's own relative current noise S_i/I^2 in 1/Hz (ivco as seen at Nf, ibias at icp 8)
   :header-rows: 1

   * - offset
     - ivco tt
     - ivco ss
     - ivco ff
     - ibias tt
     - ibias ss
     - ibias ff
   * - 10 kHz
     - 2.6e-14
     - 1.3e-14
     - 3.3e-14
     - 5.9e-13
     - 7.7e-13
     - 4.2e-13
   * - 100 kHz
     - 6.5e-16
     - 1.5e-16
     - 2.1e-15
     - 2.0e-13
     - 2.6e-13
     - 1.4e-13
   * - 1 MHz
     - 6.2e-18
     - 1.4e-18
     - 2.2e-17
     - 1.6e-13
     - 2.1e-13
     - 1.1e-13
   * - 10 MHz
     - 1.5e-19
     - 2.5e-20
     - 3.3e-19
     - 1.5e-13
     - 1.9e-13
     - 1.1e-13

.. list-table:: The ring current's line at the worst channel (model bench, estimate)
   :header-rows: 1

   * - corner
     - ivco (uA)
     - sensitivity used
     - bias_ivco (ps)
     - ring_header (ps)
     - ring current line (ps)
   * - tt
     - 193.2
     - 0.447 (band 0, 0.307 V)
     - 0.071
     - 0.314
     - 0.322
   * - ss
     - 204.4
     - 0.262 (band 6, 0.307 V)
     - 0.024
     - 0.261
     - 0.263
   * - ff
     - 166.6
     - 0.492 (band 0 stepped down, 0.363 V)
     - 0.095
     - 0.290
     - 0.306

The line now lies well under its 0.8 ps budget, against 3.55 ps at ff in
the README's landing. Two changes brought it down. The filter's capacitor
grew from 30 to 100 pF within the same start-up, because the larger diode's
gm settles it faster while the bypass is closed, and the line goes as
gm/ID over C times the square root of R. The diode's current grew from
about 50 to 200 uA with source resistors in every leg, which lowers Nf's
gm/ID. What is left of the line is mostly Rhold's own noise inside the vco
(ring_header), while the bias block's own part, filtered by the same
section, is a third of it at ff.

The larger diode current costs power. The ring's supply current at ff N = 18
includes the diode's 167 uA (0.12 mW at 0.735 V, against 41 uA before), and
the bias block as a whole draws 0.149 mW at ff and 0.111 mW at tt (its own
supply in the ring noise estimate's run, held with its switched
capacitors' mean as a DC current). The model bench adds the bias block's
measured power to the ring's in FoM_PLL.

What is left out
----------------

- The switched capacitors' own sampled noise, since .noise sees the held
  phase and the injected current is noiseless. It reaches the ring through
  the vco's filter like the rest of the bias block.
- The gate ripple's effect on the noise, and the cyclostationary nature of
  the pump's noise beyond its duty cycle.
- Flicker noise uses the BSIM-CMG defaults, because the ASAP7 cards give no
  noise parameters.
- The pump's own devices, which its bench does not run through .noise yet.
- Chold and Ctimer are ideal capacitors. Built as MOS capacitors, their own
  gate leakage would add to Nf's on hold, so Chold must be a metal
  capacitor.
