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
