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

RESULTS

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
