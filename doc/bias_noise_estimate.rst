Bias noise on the ring's fixed current and the pump reference
=============================================================

The ring takes most of its current through the 6400-fin header Nf, which
mirrors ivco 200:1. ivco is made by the switched-capacitor reference (C V fref
into x, held at vdd/2 by the loop amplifier through Nsink) and copied twice
over by Nivco, whose gate sees one 30 kOhm, 200 fF section against the
reference's ripple. Every device up to and including the vco's diode Nd
carries the current at about 50 uA with gm/ID near 18, and each one alone
puts about 6e-15 /Hz of relative current noise on the ring, ten times what
the 0.8 ps line allows. So the current is filtered behind Nd, at Nf's gate,
which draws no DC.

.. list-table:: The filter in the vco
   :header-rows: 1

   * - part
     - value
     - purpose
   * - Rhold
     - 80 kOhm, ivco to hold
     - with Chold a 66 kHz corner at tt (104 kHz at ff), far under the 5 MHz loop
   * - Chold
     - 30 pF, hold to vdd
     - returned to Nf's source, so supply noise moves gate and source together
   * - Ncomp
     - PMOS, 3000 fins, channel on hold, gate at vss
     - draws back most of Nf's gate leakage (1 to 5 nA), which would otherwise
       drop up to 0.6 mV across Rhold
   * - Nbypassn, Nbypassp
     - transmission gate across Rhold, 24 fins a side
     - fast start, closed while the timer runs
   * - Ntimer, Ctimer, Rclear
     - one fin of Nd into 2.5 pF, 2 MOhm to vss
     - timer that starts when ivco first sinks current and opens the bypass
       0.72 to 0.78 us after en; Rclear empties it when the bias is off

In normal operation the bypass is open and hold follows ivco's mean through
Rhold and Chold. Above the corner Rhold's own noise falls as 1/f^2, and it is
the largest source left on the ring current. Its density at Nf sets the
choice of R and C: for a given capacitor the line falls as 1/sqrt(R), but
Nf's gate leakage drops a voltage across R, so a large R leaves hold off
ivco by the leakage times R. Ncomp is a PMOS of the same kind whose channel
sits on hold with its gate at vss, so its gate current flows out of hold and
tracks Nf's over process and temperature. With it the ring current settles
within 0.15% of where it would with no leakage at every corner, against
0.2% to 0.6% without it (header operating points at 80 kOhm).

Starting the filter through Rhold would take 6 tau, about 15 us. When the
bias is off, ivco rests near vdd, Ntimer is off and Rclear holds the timer
at vss, so the bypass is closed. When en rises, Nivco pulls ivco and hold
down together (about 0.2 us to slew Chold at 50 uA) and Nd's gm settles them
with the bypass closed. The timer ramps from one fin's copy of ivco and
crosses the first inverter's threshold after hold has settled, and the
bypass then opens slowly, so its charge injection is negligible on 30 pF.
If en falls and rises again within about 4 us, the timer has not cleared and
the fast start is shorter, so the filter then takes up to a few us to
settle.

The pump's reference ibias is vdd/2 over Rsense, scaled by icp[3:0] in two
stages of switched mirror legs. The pump passes its noise to ctrl only while
it is on, for about the detector's reset pulse in each reference cycle.

All noise figures here are estimates from simulated sensitivities and device
noise, on the schematic of circuits/bias.sp and circuits/vco.sp.

How it is run
-------------

``python3 tools/bias_noise.py CORNER`` writes its decks and results under
build/bias_noise/CORNER and takes about 4 CPU minutes. The noise itself
comes from ``model.bias.noise()``, which the model bench calls at the corner
that signoff sets.

1. A 400 ns transient with ref running at 250 MHz (through 100 Ohm, 60 ps
   edges) gives the mean of the ring loop's gate over its last 100 ns. The
   block is loaded at ivco by a copy of the vco's header (``header_lines()``,
   read from circuits/vco.sp: Nd, the filter, the fast start, and Nf with its
   drain held at 0.64 vdd, where the ring holds vring) and by the pump at
   ibias, at icp 8.
2. For .noise the switched capacitors are held, with ref high, and a DC
   current into x stands in for their mean. It is scaled until the gate sits
   where the clocked run had it. At this operating point the timer is high
   and the bypass open.
3. .noise from 10 kHz to 100 MHz gives the noise of Nf's drain current and
   the current into the pump's reference. Nf's own share is taken out,
   because the ring's noise estimate counts it. The rest is given as a
   current at ivco with the same relative noise.
4. The ring's sensitivity (df/f)/(dI/I) comes from model/ring.py, with ivco
   1% above its nominal 50 uA, at the bottom and top of the window near the
   lowest band's 4.5 GHz point, and Nf's gate held at the level that
   ``header_level()`` finds for each current. The larger of the two is used.
5. The ivco line is sigma^2 = 2 integral(L |H|^2 df) / (2 pi f0)^2 from
   10 kHz to 125 MHz, with L = s^2 S_i/I^2 f0^2 / (2 f^2), f0 = 4.5 GHz and
   a second-order Butterworth high-pass at 5 MHz for the loop. The ibias
   line takes the pump's noise as a phase of 2 pi sqrt(d S_i/I^2) at the
   input, low-passed by the loop, which gives
   sigma^2 = d integral(S_i/I^2 |H_lp|^2 df) / fref^2 with the duty cycle
   d = 56 ps x 250 MHz (the reset pulse at tt, used at every corner).

Results
-------

.. list-table:: Relative current noise S_i/I^2 in 1/Hz (ivco: as seen at Nf, without Nf's own; ibias: icp 8)
   :header-rows: 1

   * - offset
     - ivco tt
     - ivco ss
     - ivco ff
     - ibias tt
     - ibias ss
     - ibias ff
   * - 10 kHz
     - 1.1e-12
     - 1.0e-12
     - 1.1e-12
     - 5.9e-13
     - 7.7e-13
     - 4.2e-13
   * - 100 kHz
     - 1.6e-13
     - 7.1e-14
     - 3.4e-13
     - 2.0e-13
     - 2.6e-13
     - 1.4e-13
   * - 1 MHz
     - 2.1e-15
     - 7.3e-16
     - 6.2e-15
     - 1.6e-13
     - 2.1e-13
     - 1.1e-13
   * - 5 MHz
     - 8.2e-17
     - 2.9e-17
     - 2.5e-16
     - 1.5e-13
     - 1.9e-13
     - 1.1e-13
   * - 10 MHz
     - 2.0e-17
     - 7.0e-18
     - 6.2e-17
     - 1.5e-13
     - 1.9e-13
     - 1.1e-13
   * - 30 MHz
     - 1.7e-18
     - 5.4e-19
     - 5.9e-18
     - 1.4e-13
     - 1.8e-13
     - 1.1e-13
   * - 100 MHz
     - 1.5e-19
     - 4.9e-20
     - 4.7e-19
     - 1.4e-13
     - 1.6e-13
     - 1.1e-13

.. list-table:: Jitter lines, 10 kHz to 125 MHz, 5 MHz loop (estimate, tools/bias_noise.py)
   :header-rows: 1

   * - corner
     - ivco (uA)
     - sensitivity used
     - ivco line (ps)
     - ibias (uA)
     - ibias line (ps)
   * - tt
     - 49.9
     - 0.637 (band 0, 0.42 V, 4.13 GHz)
     - 0.43
     - 6.25
     - 0.44
   * - ss
     - 57.0
     - 0.460 (band 4, 0.42 V, 4.29 GHz)
     - 0.18
     - 5.02
     - 0.50
   * - ff
     - 41.4
     - 0.601 (band 0, 0.42 V, 4.40 GHz)
     - 0.70
     - 8.20
     - 0.38

The ivco line fits its 0.8 ps budget at every corner, with ff the worst
because Nf's gm/ID is 22 there (16 at tt, 11 at ss) and the filter's corner
sits at 104 kHz. Nearly all of what is left is Rhold's own noise: a hand
.noise of the header alone with an ideal ivco put it at about 0.65 ps at ff.
Nd's channel noise, which reached the ring unfiltered before (1.49, 0.74 and
2.18 ps at tt, ss and ff on the same measure), is down to under 0.1 ps.

.. list-table:: Start after en rises (hand runs of the bias settle deck at each corner, schematic)
   :header-rows: 1

   * - corner
     - bypass opens after en
     - ring current at the bias wait (1 us after en), against its settled value
   * - tt
     - 0.75 us
     - -0.04%
   * - ss
     - 0.78 us
     - +0.06%
   * - ff
     - 0.72 us
     - -0.12%

The settled value is the header's operating point at the ivco that the run
ends with, because the filter's last 0.1% settles with its 2.4 us time
constant. The ring current comes within 0.7% of its settled value about
0.6 us after en and stays within 0.15% once the bypass opens. The tt row
is the committed deck itself (``make hand DECK=bias_settle``, which prints
wait_error against the run's end, -0.004%), the other two are copies of it
at the corner's supply, temperature and scales. A cut whose bypass had 32
fins a side lost the operating point with en low at ff ("timestep too
small" on en), so it is 24 fins, which still settles hold before the
bypass opens at ss.

In the model bench the ivco line comes out larger than above, because the
loop's filter zero (3 kOhm and 50 pF, about 1 MHz) makes 1/(1 + G) a
first-order high-pass between the zero and the crossover, where the
Butterworth of step 5 falls as f^2. Between the filter's corner and the
zero, the filter's 1/f^2 and the loop's f^2 cancel, so Rhold's noise there
sets the line, which goes as 1/(R C^2). The model bench at ff (worst channel
N = 18, band 0, icp 1, 4.1 MHz) printed the following, with the ring sweep
and the ring noise estimate holding hold at ``header_level()``:

.. list-table:: Model bench at ff, worst channel (estimate)
   :header-rows: 1

   * - source
     - this filter (ps)
     - 100 pF at ivco, the README's landing (ps)
   * - ring
     - 0.45
     - 3.92
   * - bias_ivco
     - 3.55
     - 7.65
   * - resistor
     - 1.52
     - 1.47
   * - bias_ibias
     - 0.36
     - 0.35
   * - pump
     - 0.16
     - 0.15
   * - total
     - 3.91
     - 8.73

With the three-section RC filter the same bench gave 154 ps at ff, almost
all on the bias_ivco line.

The ring line fell from 3.92 to 0.45 ps (FoM_osc from -144.8 to -163.1 dB)
because almost all of the free-running ring's noise was Nd's channel noise,
copied 200:1 into the ring. The ring noise estimate now holds Nf's gate, so
that share sits on the bias_ivco line behind the filter. The bias_ivco line
is over its 0.8 ps budget but the total is under the 5 ps limit. Bringing
the line to 0.8 ps needs R C^2 about twenty times larger, which the start
(C is limited by Nd's gm within the bias wait) and the gate leakage (R)
do not allow in this form.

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
