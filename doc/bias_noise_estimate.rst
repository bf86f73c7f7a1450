Bias noise on the ring's fixed current and the pump reference
=============================================================

The ring takes most of its current through the 6400-fin header Nf, which
mirrors ivco from the bias block. ivco is made by the switched-capacitor
reference (C V fref into x, held at vdd/2 by the loop amplifier through
Nsink) and copied twice over by Nivco. Nivco's gate is fed from the loop's
gate through the three-section RC filter of the first loop (30, 100 and
300 kOhm). Its own resistors put an estimated 33 ps rms on the output at ss,
almost all of it from the 300 kOhm section, so the jitter row cannot be met
with it and the filter must be redesigned (design review R17).

The first redesign, measured below, dropped the resistors and put 100 pF
from ivco to vdd. It brings the ivco line to 1.49, 0.78 and 2.15 ps at tt,
ss and ff, but ivco then relaxes with a time constant of about 120 ns at tt.
The ring current was still 1.1% short 1 us after the block started
(benches/bias_settle.sp, tt), which is the sequencer's bias wait, and the
loop bench's ten cycles on transistors drifted to a 23 ps phase error (the
failure note on the ivco start). The capacitor was taken out again and the
RC filter restored until the start is solved, so every figure below is of
that trial block, not of circuits/bias.sp as it stands.

The pump's reference ibias is vdd/2 over Rsense, scaled by icp[3:0] in two
stages of switched mirror legs. The pump passes its noise to ctrl only while
it is on, for about the detector's reset pulse in each reference cycle.

All figures here are estimates from simulated sensitivities and device
noise, on the schematic of circuits/bias.sp.

How it is run
-------------

``python3 tools/bias_noise.py CORNER`` writes its decks and results under
build/bias_noise/CORNER and takes about 4 CPU minutes. The noise itself
comes from ``model.bias.noise()``, which the model bench calls at the corner
that signoff sets.

1. A 400 ns transient with ref running at 250 MHz (through 100 Ohm, 60 ps
   edges) gives the mean of the ring loop's gate over its last 100 ns. The
   block is loaded by the vco's diode at ivco and by the pump at ibias, at
   icp 8.
2. For .noise the switched capacitors are held, with ref high, and a DC
   current into x stands in for their mean. It is scaled until the gate sits
   where the clocked run had it.
3. .noise from 10 kHz to 100 MHz gives the voltage at ivco, which is
   referred to a current through the diode's gm (from a 0.5% current step),
   and the current into the pump's reference. The vco's diode share is taken
   out of the ivco line, because the ring's own noise carries it.
4. The ring's sensitivity (df/f)/(dI/I) comes from model/ring.py, with ivco
   1% above its nominal 50 uA, at the bottom and top of the window near the
   lowest band's 4.5 GHz point. The larger of the two is used.
5. The ivco line is sigma^2 = 2 integral(L |H|^2 df) / (2 pi f0)^2 from
   10 kHz to 125 MHz, with L = s^2 S_i/I^2 f0^2 / (2 f^2), f0 = 4.5 GHz and
   a second-order Butterworth high-pass at 5 MHz for the loop. The ibias
   line takes the pump's noise as a phase of 2 pi sqrt(d S_i/I^2) at the
   input, low-passed by the loop, which gives
   sigma^2 = d integral(S_i/I^2 |H_lp|^2 df) / fref^2 with the duty cycle
   d = 56 ps x 250 MHz (the reset pulse at tt, used at every corner).

Results
-------

.. list-table:: Relative current noise S_i/I^2 in 1/Hz (bias .noise, icp 8)
   :header-rows: 1

   * - offset
     - ivco tt
     - ivco ss
     - ivco ff
     - ibias tt
     - ibias ss
     - ibias ff
   * - 10 kHz
     - 6.7e-13
     - 7.9e-13
     - 5.0e-13
     - 5.9e-13
     - 7.7e-13
     - 4.2e-13
   * - 100 kHz
     - 7.7e-14
     - 8.8e-14
     - 6.4e-14
     - 2.0e-13
     - 2.6e-13
     - 1.4e-13
   * - 1 MHz
     - 1.2e-14
     - 8.4e-15
     - 1.6e-14
     - 1.6e-13
     - 2.1e-13
     - 1.1e-13
   * - 5 MHz
     - 1.3e-15
     - 6.5e-16
     - 2.6e-15
     - 1.5e-13
     - 1.9e-13
     - 1.1e-13
   * - 10 MHz
     - 5.1e-16
     - 2.6e-16
     - 1.0e-15
     - 1.5e-13
     - 1.9e-13
     - 1.1e-13
   * - 30 MHz
     - 1.3e-16
     - 4.0e-17
     - 3.0e-16
     - 1.4e-13
     - 1.8e-13
     - 1.1e-13
   * - 100 MHz
     - 1.2e-17
     - 3.1e-18
     - 5.2e-17
     - 1.4e-13
     - 1.6e-13
     - 1.1e-13

.. list-table:: Jitter lines, 10 kHz to 125 MHz, 5 MHz loop (estimate)
   :header-rows: 1

   * - corner
     - ivco (uA)
     - sensitivity used
     - ivco line (ps)
     - ibias (uA)
     - ibias line (ps)
   * - tt
     - 49.6
     - 0.634 (band 0, 0.42 V, 4.16 GHz)
     - 1.49
     - 6.25
     - 0.44
   * - ss
     - 56.9
     - 0.458 (band 4, 0.42 V, 4.30 GHz)
     - 0.78
     - 5.02
     - 0.50
   * - ff
     - 40.8
     - 0.661 (band 0, 0.42 V, 4.43 GHz)
     - 2.15
     - 8.20
     - 0.38

At ss the ivco line now fits its 0.8 ps budget. At tt and ff it does not.
At 2 MHz the largest sources on ivco are the channel noise of Nsink and of
Nivco, both at about 50 uA with gm/ID near 18, ahead of the reference
divider's resistors. At ff the capacitor is 80 pF, so the corner moves up,
the current falls to 41 uA and the ring's sensitivity at the top of the
window is 0.66. Source degeneration of Nsink and Nivco (2 and 1 kOhm, 50 mV)
lowered the ss line from 0.83 to 0.74 ps with the diode's share still in
(hand run of model.bias.noise on a copy of the block), so it alone does not
close the gap. A larger capacitor would, but it
lengthens the start of the ring current, which is already 1.1% short of its
final value 1 us after the block starts (benches/bias_settle.sp, tt).

What is left out
----------------

- The switched capacitors' own sampled noise, since .noise sees the held
  phase and the injected current is noiseless. A hand figure for the kT/C of
  the 160 fF plates gives about 2e-15 /Hz relative before the loop amplifier
  and the capacitor filter it.
- The gate ripple's effect on the noise, and the cyclostationary nature of
  the pump's noise beyond its duty cycle.
- Flicker noise uses the BSIM-CMG defaults, because the ASAP7 cards give no
  noise parameters.
- The pump's own devices, which its bench does not run through .noise yet.
