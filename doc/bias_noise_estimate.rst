Bias noise on the ring's fixed current
======================================

The ring takes most of its current through the 6400-fin header Nf, which
mirrors ivco from the bias block. ivco is made by the switched-capacitor
reference (C V fref into x, held by the loop amplifier at vdd/2 through
Nsink), then copied twice over by Nivco, whose gate sits behind the three RC
sections of the ripple filter. Any noise on that current moves the ring's
frequency, and the loop removes it only below its 5 MHz bandwidth. Review
case S3 put this at about 3.7 ps rms, from one 100 uA device at gm/ID =
10/V. This note is an estimate from simulated sensitivities and device
noise, at ss, and it finds the real figure about ten times larger, set by
the ripple filter's own resistors.

How it was run
--------------

tools/bias_noise.py writes its decks and results under build/bias_noise and
takes about 2.5 minutes on one core. Every step is at ss (0.665 V, 125 C,
res_scale and cap_scale 1.2) on the schematic of circuits/bias.sp.

1. A 400 ns transient with ref running at 250 MHz gives the settled ivco,
   56.49 uA into the vco's ivco diode (Nd, copied from circuits/vco.sp), with
   x at 0.3233 V.
2. For .noise the SC phase is held, with ref tied high, so phase2 is on
   (plate B shares with x, plate A charges from vdd). A DC current into x
   stands in for the capacitors' mean current. It is scaled until the
   operating point matches the clocked run (28.17 uA into x, 56.49 uA at
   ivco, x at 0.3234 V).
3. .noise from 10 kHz to 100 MHz gives the current in a 0 V source in
   series with Nd, read through a unit CCVS. The default matrix solver is
   used, because KLU breaks .noise.
4. The ring's sensitivity comes from model/ring.py at ss, run once with
   ivco at 50 uA x cap_scale and once 1% higher, at the two points nearest
   4.5 GHz at each end of the control window.
5. The relative noise is turned into fractional frequency noise
   S_y = s^2 S_i/I^2 and phase noise L(f) = S_y f0^2 / (2 f^2) at
   f0 = 4.5 GHz. The loop is modelled as a second-order Butterworth
   high-pass at 5 MHz, |H|^2 = f^4 / (f^4 + 5 MHz^4), and the jitter is
   sigma^2 = 2 integral(L |H|^2 df) / (2 pi f0)^2 from 10 kHz to 125 MHz.
   Above 100 MHz the last simulated density is held, which overstates it a
   little.

Results
-------

.. list-table:: Relative current noise at ivco (bias .noise, ss)
   :header-rows: 1

   * - offset
     - S_i/I^2 (1/Hz)
   * - 10 kHz
     - 2.5e-12
   * - 100 kHz
     - 1.9e-12
   * - 1 MHz
     - 1.8e-12
   * - 5 MHz
     - 1.4e-12
   * - 10 MHz
     - 9.1e-13
   * - 30 MHz
     - 2.6e-13
   * - 100 MHz
     - 4.0e-14

.. list-table:: Ring sensitivity (model/ring.py, ss, 1% step of ivco)
   :header-rows: 1

   * - band
     - ctrl (V)
     - frequency (GHz)
     - (df/f) / (dI/I)
   * - 1
     - 0.25
     - 4.536
     - 0.320
   * - 4
     - 0.42
     - 4.549
     - 0.458

.. list-table:: Integrated jitter, 10 kHz to 125 MHz, 5 MHz loop (estimate)
   :header-rows: 1

   * - source
     - rms jitter (ps)
   * - whole bias block, s = 0.458 (ctrl 0.42 V)
     - 33.2
   * - whole bias block, s = 0.320 (ctrl 0.25 V)
     - 23.2
   * - Rripple3 alone
     - 28.6
   * - Rripple2 alone
     - 14.2
   * - Rripple1 alone
     - 7.4
   * - Nmirroroff (off-state leakage) alone
     - 3.5
   * - Nivco alone
     - 2.0
   * - Nsink alone
     - 2.0
   * - S3's inputs (2.2e-15 /Hz, s = 0.8) through the same integral
     - 2.8

The relative noise is about 800 times S3's figure. The ripple filter keeps
the amplifier's and Nsink's noise away from Nivco, as intended, but its own
resistors (360 kOhm in the last section at ss) sit right at Nivco's gate.
Their thermal noise is flat at about 89 nV/rtHz up to the filter's corner
near 10 MHz, which is the kT/C of the last capacitor and Nivco's gate,
roughly 0.5 mV rms. At Nivco's gm/ID of about 12.5/V that is 0.6% rms on ivco, and most of
it lies above the loop bandwidth. The ring's sensitivity is lower than S3
assumed (0.32 to 0.46 rather than 0.8), but that does not make up for it.
The jitter limit for the whole PLL is 5 ps, so this needs a change in the
bias block. The filter's noise above its corner falls as 1/(R C^2), so a
much larger final capacitor with the corner well below 5 MHz would be the
first thing to try.

What was left out
-----------------

- The switched capacitors' own sampled noise. .noise sees the held phase
  only, and the injected current is noiseless. A hand figure for the kT/C
  of the 160 fF plates, two samples for each of the 500 M packets a second,
  gives about 2e-15 /Hz relative, a thousandth of the filter's noise, and
  the loop amplifier and the 1 pF hold capacitor filter it further.
- Noise of the ring's own devices (Nd, Nf, Nc and the stages), and the pole
  of Nf's 1 pF gate against Nd (near 240 MHz), which would lower the top of
  the band a little.
- The sensitivity was taken at the ring bench's ivco of 60 uA at ss, while
  the bias block delivers 56.5 uA there.
- Flicker noise uses the BSIM-CMG defaults, because the ASAP7 cards give no
  noise parameters. It matters little here, since the loop removes it.
- Other corners, and the loop's own peaking near its bandwidth.
