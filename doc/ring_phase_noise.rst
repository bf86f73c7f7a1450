Ring phase noise (estimate)
===========================

The ring is three current-starved inverters on a shared supply node, vring.
Most of its current comes through the header Nf, which mirrors ivco 200 to 1
from the diode Nd, and the rest through Nc on ctrl. Noise can reach the
phase in two ways. Current injected into a ring node moves the edge that is
passing through it, and current injected into vring changes how fast every
node charges. ngspice has no periodic noise analysis and its devices are
silent in a transient, so we estimate the free-running phase noise from the
impulse sensitivity function (ISF) of both kinds of node and the device
noise at points of the cycle, by the rule of Hajimiri and Lee. Every figure
here is an estimate.

How the estimate is made
------------------------

``model.ring_noise.estimate(band=8, control=0.335)`` runs the ring as the
ring bench does, with ivco from an ideal 50 uA source (times cap_scale), the
output buffer and the divider's first cell as load, and the bench's own
resistors made noiseless. After a one-step run that lists the nodes, it
makes three ngspice runs.

1. A settling run of 6 ns from rest gives the period and every node voltage.
2. The kick run starts from those voltages through an operating point with
   the nodes held (a uic start leaves the devices' internal nodes at 0 V and
   the ring needs 2 ns to recover). After three clean cycles it injects 20
   kicks of 5 fC into n1 and then 12 into vring, each a 2 ps triangle, about
   four cycles apart. Kick k lands k x 0.618 of a cycle after a rising edge
   of n1, so the kicks cover the cycle evenly.
3. A noise run holds n1, n2, n3 and vring with DC sources at 24 equally
   spaced points of a clean cycle and runs .noise at each point. The output
   is the current of the holding source, read through a 1 Ohm CCVS, from
   1 kHz to 10 GHz. ngspice lists each device's contribution, which lets us
   take the pull-up of n1 (Nrp1) and the header (Nd, Nf, Nc) apart from the
   rest. The loads are left out of this run, since their noise never
   reaches the held nodes and the divider's dynamic latch left Newton
   without an operating point at some points. The ring's free nodes start
   from the settled ring's voltages (.nodeset), because at ff Newton found
   no operating point from its own start.

The edge shift of every kick comes from one least-squares fit of all
crossings of n1, n2 and n3 in both directions. Each crossing is its series'
offset plus n times the period, a slow cubic drift, and the sum of the
shifts of the kicks before it. Crossings within 1.3 cycles after a kick are
left out. A shift dt from a charge dq gives the sensitivity
h = -2 pi dt / (T dq), which is Gamma / q_max. A Fourier series of five
harmonics through the kicks gives h at the noise points.

The noise falls into three groups, each weighted by the sensitivity of the
nodes its current flows between.

.. list-table::
   :header-rows: 1

   * - group
     - current flows
     - weight
     - stages
   * - rest of n1 (pull-down, bank switches, next gates)
     - into n1
     - h of n1
     - 3
   * - pull-up Nrp1
     - from vring into n1
     - h of n1 minus h of vring
     - 3
   * - header Nd, Nf, Nc
     - into vring
     - h of vring
     - 1

The three stages are alike, so each stage's own devices add the same as
those of n1. For a group with noise density S(phase, f), the white level
S_w is taken at the carrier and the rest, S(f) - S_w, counts as
low-frequency noise. Then

   L(f) = sum over groups of N [ mean(h^2 S_w) + mean(h sqrt(S - S_w))^2 ] / (2 (2 pi f)^2)

The first term is Gamma_rms^2 i_n^2 / (2 q_max^2 (2 pi f)^2) with the noise
allowed to change over the cycle. The second is the upconversion of
low-frequency noise through the dc value of the effective ISF, which sets
the 1/f^3 region. The corner in the table below is the offset at which L(f) f^2
lies 3 dB over its value between 1 and 100 MHz. Gamma is quoted against
q_max taken as the charge that the supply gives one stage in a cycle. L(f)
uses h itself, so that choice only scales Gamma. The figure of merit is

   FoM_osc = L(1 MHz) + 20 log10(1 MHz / f0) + 10 log10(P / 1 mW)

with P the ring's own supply power, ivco diode included.

The function returns a ``RingNoise``. Calling it with an offset in Hz gives
L(f) as a ratio, interpolated on log scales from a table of 1 kHz to 1 GHz
and carried on at -30 dB/dec below and -20 dB/dec above. It also holds f0,
P, ``fom_osc`` and the figures below in ``details``.

Results
-------

Each column is one run of ``estimate()`` at band 8 with ctrl at 0.335 V,
through ``signoff sim`` of a bench entry that calls it, at that corner on
the schematic. All are estimates.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - f0 (GHz)
     - 6.092
     - 5.261
     - 7.152
   * - ring power P (mW)
     - 8.50
     - 8.09
     - 9.00
   * - Gamma_rms, ring node
     - 1.07
     - 1.10
     - 1.08
   * - Gamma_dc, ring node
     - 0.49
     - 0.42
     - 0.52
   * - Gamma_rms and Gamma_dc, vring (same q_max)
     - 1.17 and 1.15
     - 0.92 and 0.91
     - 1.27 and 1.24
   * - q_max (fC)
     - 664
     - 771
     - 571
   * - L(1 MHz), whole ring (dBc/Hz)
     - -78.9
     - -83.1
     - -77.2
   * - L(1 MHz), header group alone
     - -78.9
     - -83.2
     - -77.2
   * - L(1 MHz), rest of the ring nodes
     - -103.9
     - -103.1
     - -103.6
   * - L(1 MHz), pull-ups
     - -105.9
     - -104.5
     - -105.6
   * - 1/f^3 corner (kHz)
     - 190
     - 320
     - 98
   * - FoM_osc (dB)
     - -145.3
     - -148.4
     - -144.8
   * - CPU minutes
     - 0.63
     - 0.70
     - 0.65

What sets the noise
-------------------

The header group sets the ring's phase noise at every corner, about 25 dB
above the ring's own nodes. Almost all of it is Nd, the ivco diode, whose
noise Nf copies into the ring current with a gain of 200. At tt the noise
current into vring is about 5.5e-10 A/sqrt(Hz) from 1 to 100 MHz, which is
the diode's thermal noise multiplied by the mirror, and its flicker noise
takes over below about 300 kHz. The mirror gate filters it above a few
hundred MHz. That current changes the
frequency directly (vring's ISF is almost all dc), so it appears as a
1/f^2 region, not as white noise around the carrier. Without the header,
the ring nodes alone would give about -103 dBc/Hz at 1 MHz, or a FoM near
-170 dB.

The architecture budgets 2.4 ps for the ring on a FoM of -150 dB at 8 mW,
and the stretch row asks for -150 dB at the worst corner. The estimate
misses that by 4.7 dB at tt, 5.2 dB at ff (the worst corner) and 1.6 dB
at ss. The loop removes ring noise below its
5 MHz bandwidth, so the model bench decides what this costs in jitter. The
direct cure is a smaller mirror ratio, or a filter on the mirror gate
below the loop bandwidth. Note that the noise of ivco from the bias block
comes through the same 200 to 1 mirror and is not counted here (the model
has its own bias line).

Limits of the estimate
----------------------

- It is one band and one control voltage (band 8, 0.335 V). Other points
  can be asked for, at about 0.6 CPU minutes each.
- The kicks measure a linear sensitivity. With 5 fC against a q_max of
  about 700 fC the largest edge shift is about 0.35 ps, and the fit's
  residual is 3 to 6 fs. Runs at tt with kicks of 2.5 and 10 fC gave
  L(1 MHz) of -78.8 and -79.0 dBc/Hz against -78.9, and Gamma_rms within
  0.3%.
- The ASAP7 model card gives no noise parameters, so flicker noise comes
  from the BSIM-CMG defaults. The header's noise is mostly thermal, so the
  1 MHz figures depend little on them.
- Noise of different devices is taken as uncorrelated, apart from the
  pull-up, whose current is weighted by both nodes it connects.
