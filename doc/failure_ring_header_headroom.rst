Ring header out of headroom at ss
=================================

The first cut of the ring mirrored ivco through an 8-fin diode into a
1700-fin header, with 1000/1500-fin ring stages. At ss (0.665 V, 125 C) the
ring settled its supply node near 0.55 V, which left the header about 0.11 V
and pushed it into triode. The ring drew 10 mA where the mirror should have
given 12 mA, and the bottom band at ctrl = 0.42 V fell 15% below typical, so
the bands could not cover 4.5 to 7.25 GHz at both ss and ff.

The diode then got 32 fins, so it sat near weak inversion (0.32 V source-gate
drop) and the 6400-fin header held its ratio to within about 10% down to
0.17 V of drop. The ring stages grew to 2000/3000 fins, which holds the ring
supply near 0.45 V at tt and 0.48 V at ss. The bottom band moved only 9%
between tt and ss. Both cases were hand runs of the ring deck
(build/work/vco, bands 0 and 15, three control points) at tt, ss and ff.

Matching and the header's drop
------------------------------

That header ran at gm/ID near 25 at ff, where ivco is lowest and the
temperature is -40 C, so 15 mV on the diode moved the ring current by 39%.
A denser header cannot fix this, because the same density puts the legs
into triode at ss. We measured the copy's current against the diode's with
the drain 0.185 V under vdd at ss (operating points of one diode and one
copy at 1.5 to 4 uA a fin, l = 40, 60 and 100 nm). At 1.5 uA a fin and
l = 40 nm the copy gives 0.91 of the diode's current, at 3 uA a fin 0.84,
and longer devices lose more.

The header now degenerates every leg with a source resistor of 300 Ohm over
its ratio to the 200 uA diode (ideal, so it adds no offset of its own). The
diode's drop in its resistor partly makes up the legs' lost drain voltage,
so the ratio at ss falls only from 0.91 to 0.87 of nominal. The table gives
the ring's fixed current under 15 mV on the diode, from operating points of
the header and the bias block's mirror with the switched-capacitor current
and the loop amplifier idealised (build/mirror, schematic).

.. list-table:: Ring fixed current under 15 mV, each way
   :header-rows: 1

   * - offset on
     - tt
     - ss
     - ff
   * - loop amplifier input
     - +4.3 / -4.3%
     - +3.4 / -3.4%
     - +4.2 / -4.2%
   * - Nsink and Nivco
     - +7.8 / -7.9%
     - +3.2 / -3.6%
     - +12.4 / -12.0%
   * - header diode, degenerated
     - +12.2 / -11.9%
     - +6.1 / -6.3%
     - +18.8 / -17.6%
   * - header diode, no degeneration
     - +25.6 / -22.2%
     - +15.0 / -14.0%
     - +38.7 / -30.8%
   * - all three, degenerated
     - +24.5 / -23.7%
     - +11.6 / -14.2%
     - +36.3 / -32.6%

The cost showed at ss. Fed with the bias block's 204 uA as an ideal current
and hold at its settled level, band 15 at ss ran at 6.27 to 7.03 GHz over
the control window (hand run of the ring sweep, schematic), under the
7.25 GHz that the range needs. The ring's supply node leaves the legs
little drain voltage at ss, so extra fins on the same gate add little
current there, and a step up of 16% of the fixed current gave only 4.6 to
6.9% of frequency. We took the fixed load from 450 to 400 fF a stage and
the bank unit from 58 to 64 fF, which lifts band 15 by about 5% and leaves
band 0 where it was, and made the step up 24% of the fixed current. Band 15
at ss then runs at 6.62 to 7.41 GHz, and 7.28 to 7.90 GHz stepped up, with
adjacent bands overlapping by about 6% (same hand runs).
