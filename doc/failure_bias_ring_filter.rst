Ring-current filter: three failed attempts and what fixed it
=============================================================

The ring's fixed current is filtered now at Nf's gate inside the vco,
behind the diode Nd, with a fast start that shorts the filter's resistor
until a timer runs out (the bias noise estimate describes it). The attempts
before it failed as follows.

The first filter was three RC sections at Nivco's gate (30, 100 and
300 kOhm). Its own resistors put an estimated 33 ps rms on the output at ss,
almost all from the 300 kOhm section. It was then replaced by one section of
10 kOhm and 20 pF. That capacitor hung on the output of the
switched-capacitor loop's amplifier, whose 5 uA tail slews it at about
0.1 V/us. The loop had not settled after 400 ns, and the bias noise function
found its operating point at 16 uA of ivco instead of 50 uA (model/bias.py,
clocked run at tt, schematic).

The third filter was 100 pF from ivco to vdd, with Nivco's gate driven
directly. With the vco's diode (0.85 mS at tt) it put the noise corner near
1.3 MHz, and the ivco line came to 1.49, 0.78 and 2.15 ps at tt, ss and ff.
Charging 100 pF at 50 uA takes about 0.6 us, and the ring current was still
1.1% short of its final value 1 us after the block started, so it was taken
out again (failure note on the ivco start).

None of the three could reach the 0.8 ps line, because every device up to
Nd carries the current at about 50 uA with gm/ID near 18, and the channel
noise of any one of them is already ten times the line. The filter must sit
after Nd, where only a voltage is passed on and a resistor carries no DC.

Two problems came up on the way to the present filter, both in hand runs
of the start (benches/bias_settle.sp with en rising, schematic):

- Nf's gate leaks 2.2 nA at tt and 5.2 nA at ss, which a 250 kOhm resistor
  turns into a hold voltage 0.5 to 1.6 mV off ivco. With the bypass closed
  hold sits on ivco, so after it opens the ring current drifts with the
  filter's 6 us time constant to a value 0.9% (tt) and 1.8% (ss) lower, by
  operating points of the header with and without the resistor. The
  resistor is now 80 kOhm and Ncomp draws most of the leakage back out,
  which leaves 0.15% or less at every corner.
- With Nivco's gate driven directly, ivco carried about 20 mV of the
  reference's ripple. The bypass is a nonlinear conductance and settled hold
  0.8 mV below ivco's mean, so the ring current fell by 1.3% over the first
  microseconds after the bypass opened (tt). One 30 kOhm, 200 fF section at
  Nivco's gate brings the ripple at ivco down to 1.8 mV peak to peak at tt
  and the shift below 0.05%.

Benches that start the ring from rest under uic with an ideal ivco
(model/ring.py, model/ring_noise.py and the loop bench's ring runs) cannot
wait for the filter. They must hold hold where the filter settles, either
with a source at ``model.bias.header_level()`` or with an initial condition,
and set the timer high.

The larger diode
----------------

The filter's resistor set the ring current's noise line (3.55 ps at ff in
the model bench), and the line goes as Nf's gm/ID over Chold times the
square root of Rhold. The diode now carries about 200 uA through a
degenerated mirror, and Nivco copies the switched-capacitor current 8:1
instead of 2:1. With the bypass closed, hold settles against Nd's
degenerated gm (about 1.7 mS at tt), so Chold grew from 30 to 100 pF and
the bypass from 24 to 96 fins a side, and the degeneration halves Nf's
effective gm/ID at ff. Rhold stays at 80 kOhm, so the gate leakage leaves
the same drop as before. The timer copies one fin of Nd through its own
37.5 kOhm, so it still ramps on 1.6 uA.

Hand runs of benches/bias_settle.sp on this circuit (build/settle_tt and
build/settle_ss, schematic) give the following.

.. list-table:: Start of the ring's fixed current after en
   :header-rows: 1

   * - corner
     - ivco
     - bypass opens after en
     - ring current at the bias wait against 1.3 us
   * - tt
     - 195.8 uA
     - 0.75 us
     - -0.002%
   * - ss
     - 215.2 uA
     - 0.81 us
     - +0.002%
