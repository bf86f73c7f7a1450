Ring phase noise (estimate)
===========================

The ring is three current-starved inverters on a shared supply node, vring.
Most of its current comes through the header Nf and the step legs, which
mirror ivco from the diode Nd through the header filter (Rhold into Chold
at Nf's gate), and the rest through Nc on ctrl. Noise can reach the phase
in two ways. Current injected into a ring node moves the edge that is
passing through it, and current injected into vring changes how fast every
node charges. ngspice has no periodic noise analysis and its devices are
silent in a transient, so we estimate the free-running phase noise from the
impulse sensitivity function (ISF) of both kinds of node and the device
noise at points of the cycle, by the rule of Hajimiri and Lee. Every figure
here is an estimate.

The estimate covers the vco cell as drawn, its diode, header filter, fast
start and step legs included. The ring is fed by the bias block as in the
IP, but the bias block's own noise is left out of it, because the model
carries that on its own line (bias_ivco, see the bias noise estimate).

How the estimate is made
------------------------

``model.ring_noise.estimate(band=8, control=0.335)`` runs the ring as the
ring bench does, with the output buffer and the divider's first cell as
load and the bench's own resistors made noiseless. ivco comes from the bias
block, held at the operating point that model/ring.py's calibration finds:
one clocked run at 250 MHz gives the mean of the ring loop's gate, and in
the held block a DC current into x in place of the switched capacitors puts
the gate there. ibias goes into a copy of the pump's reference diode, and
the bias block has a supply of its own, so its power is read apart from the
ring's. After an operating point that lists every node of the held block
with a copy of the vco's header, and a one-step run that lists the ring's
nodes, it makes three ngspice runs.

1. A settling run of 4 ns gives the period and every node voltage. It
   starts from an operating point with the bias block, ivco and the vco's
   filter and timer held where the held block put them, and one ring node
   high. uic is not used, because it leaves the devices' internal nodes at
   0 V, and their first step kicked the filter node by 2 mV at ff on the
   first header.
2. The kick run starts from those voltages through an operating point with
   the nodes held. After three clean cycles it injects 20 kicks of 5 fC into
   n1 and then 12 into vring, each a 2 ps triangle, two cycles
   apart. Kick k lands k x 0.618 of a cycle after a rising edge of n1, so
   the kicks cover the cycle evenly. The filter node is free in this run,
   and its mean over the last three cycles must lie within 100 uV of its
   mean over the clean cycles, or the estimate fails.
3. A noise run holds n1, n2, n3 and vring with DC sources at 12 equally
   spaced points of a clean cycle and runs .noise at each point. The output
   is the current of the holding source, read through a 1 Ohm CCVS, from
   1 kHz to 10 GHz. ngspice lists each device's contribution, which lets us
   take the pull-up of n1 (Nrp1) and the vco's header devices apart from
   the rest. The loads are left out of this run, since their noise never
   reaches the held nodes and the divider's dynamic latch left Newton
   without an operating point at some points. The free nodes, the bias
   block's among them, start from the settled ring's voltages (.nodeset).
   Newton fails from there at every point, so the deck sets noopiter and
   goes straight to gmin stepping, which finds the same points. At ff this
   took the noise run from 43.7 to 27.4 CPU seconds with every density
   within 1 ppm (the CI run's deck, run by hand both ways).

The edge shift of every kick comes from one least-squares fit of all
crossings of n1, n2 and n3 in both directions. Each crossing is its series'
offset plus n times the period, a slow cubic drift, and the sum of the
shifts of the kicks before it. Crossings within 1.3 cycles after a kick are
left out, so the kicks are spaced two cycles apart rather than more. At
tt, three cycles apart gave L(1 MHz) of -94.890 dBc/Hz, gamma_rms 1.160
and gamma_dc 0.635, and two cycles apart gave -94.897 dBc/Hz, 1.160 and
0.629 with a fit residual of 5.7 fs against 4.2 fs (estimate, the CI run's
model bench against build/hand/nz_tt_cb2). A shift dt from a charge dq gives the sensitivity
h = -2 pi dt / (T dq), which is Gamma / q_max. A Fourier series of five
harmonics through the kicks gives h at the noise points.

The noise falls into four groups, each weighted by the sensitivity of the
nodes its current flows between. The header's devices are found in the
netlist: every device or resistor of the vco that touches no ring node
and not out. Those with their gate on ctrl form the control group, and the
rest the fixed group.

.. list-table::
   :header-rows: 1

   * - group
     - current flows
     - weight
     - stages
   * - node: rest of n1 (pull-down, bank switches, next gates)
     - into n1
     - h of n1
     - 3
   * - pull_up: Nrp1
     - from vring into n1
     - h of n1 minus h of vring
     - 3
   * - fixed: Nd, Rd, Rhold, Ncomp, the fast start, Nf, Rf and the step legs
     - into vring
     - h of vring
     - 1
   * - control: Nc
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
the 1/f^3 region and carries the filter's noise. The table's corner is the
offset at which L(f) f^2 lies 3 dB over its value between 1 and 100 MHz. Gamma is quoted against q_max taken as the charge that the
supply gives one stage in a cycle. L(f) uses h itself, so that choice only
scales Gamma. The figure of merit is

   FoM_osc = L(1 MHz) + 20 log10(1 MHz / f0) + 10 log10(P / 1 mW)

with P the ring's own supply power, the diode's current included.

The function returns a ``RingNoise``. Calling it with an offset in Hz gives
L(f) as a ratio, interpolated on log scales from a table of 1 kHz to 1 GHz
and carried on at -30 dB/dec below and -20 dB/dec above. ``part_dbc`` gives
one group alone, which the model bench uses for its ring_header line. It
also holds f0, P, ``fom_osc`` and the figures below in ``details``.

Results
-------

Each column is the ring noise estimate at band 8 with ctrl at 0.335 V from
the model bench run of this branch at that corner (``signoff sim``,
schematic of the ring-path circuit with the 200 uA diode and the 100 pF
filter). All are estimates.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - f0 (GHz)
     - 5.972
     - 4.804
     - 7.287
   * - ring power P (mW), diode included
     - 8.35
     - 7.11
     - 9.32
   * - ivco from the bias block (uA)
     - 193.2
     - 204.4
     - 166.6
   * - Gamma_rms and Gamma_dc, ring node
     - 1.16 and 0.64
     - 1.14 and 0.50
     - 1.18 and 0.67
   * - Gamma_rms and Gamma_dc, vring (same q_max)
     - 1.45 and 1.43
     - 1.17 and 1.16
     - 1.53 and 1.49
   * - q_max (fC)
     - 666
     - 742
     - 580
   * - L(1 MHz), whole ring (dBc/Hz)
     - -94.9
     - -98.2
     - -90.8
   * - L(1 MHz), fixed group
     - -96.2
     - -102.0
     - -91.4
   * - L(1 MHz), control group (Nc)
     - -105.8
     - -109.7
     - -102.0
   * - L(1 MHz), rest of the ring nodes
     - -104.4
     - -103.4
     - -104.6
   * - L(1 MHz), pull-ups
     - -106.6
     - -105.0
     - -106.8
   * - corner of L(f) f^2 (MHz)
     - 1.19
     - 0.51
     - 1.98
   * - filter node's drift over the kick run (uV)
     - 0.7
     - 0.6
     - 1.1
   * - FoM_osc (dB)
     - -161.2
     - -163.3
     - -158.3

What sets the noise
-------------------

The vco's fixed-current path sets the ring's phase noise at tt and ff, 8
and 13 dB above the ring's own nodes at 1 MHz, and within it the header
filter's resistor Rhold. At ss, where Nf's gm/ID is lowest and the
filter's corner lies lowest, the two come within 1.4 dB of each other. At
ff, of the noise current that the header's devices put into vring at
1 MHz, Rhold gives 80%, Nc on ctrl 8%,
the legs' source resistors Rf and Rfdown 7% together, and Nf and Nfdown 5%.
The diode Nd and its source resistor are under 1%, because the filter takes
their noise down before Nf's gate. Rhold's noise rides on Nf's gate above
the filter's corner and falls as 1/f^2 there, so it turns into phase noise
that falls as 1/f^4 over the corner and 1/f^2 under it. That is why the
corner of the table lies between 0.5 and 2 MHz, which here marks the filter
rather than flicker noise.

Before the header was resized and the estimate took the filter in, the
printed FoM_osc held Nf's gate with a source and read -163 dB, while the
filter's resistor alone would have given about -142 dB at ff (design
review R28). With the vco as drawn now, the larger diode current (200 uA
against 50 uA) lowers Nf's gm/ID, and the filter's capacitor has grown from
30 to 100 pF, which together keep the estimate under the stretch row's
-150 dB at every corner (-161.2, -163.3 and -158.3 dB at tt, ss and ff).

Limits of the estimate
----------------------

- It is one band and one control voltage (band 8, 0.335 V).
- The kicks measure a linear sensitivity. With 5 fC against a q_max of
  several hundred fC the largest edge shift is a fraction of a ps. Runs at
  tt on the first header with kicks of 2.5 and 10 fC gave L(1 MHz) within
  0.1 dB of 5 fC.
- The ring's start moves the filter node through Nf's gate-drain
  capacitance as vring settles, and the filter keeps that for microseconds,
  so the estimate runs slightly off the settled point (1.3 mV at ff on the
  first header, with 30 pF). The ring sweep of model/ring.py corrects its
  start for this, and this estimate does not.
- The ASAP7 model card gives no noise parameters, so flicker noise comes
  from the BSIM-CMG defaults.
- Noise of different devices is taken as uncorrelated, apart from the
  pull-up, whose current is weighted by both nodes it connects.
- The bias block is held with a DC current in place of its switched
  capacitors, whose 250 MHz ripple reaches the ring through the bias
  block's 26 MHz section and the vco's filter.
