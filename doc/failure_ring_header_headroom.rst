Ring header out of headroom at ss
=================================

The first cut of the ring mirrored ivco through an 8-fin diode into a
1700-fin header, with 1000/1500-fin ring stages. At ss (0.665 V, 125 C) the
ring settled its supply node near 0.55 V, which left the header about 0.11 V
and pushed it into triode. The ring drew 10 mA where the mirror should have
given 12 mA, and the bottom band at ctrl = 0.42 V fell 15% below typical, so
the bands could not cover 4.5 to 7.25 GHz at both ss and ff.

The diode now has 32 fins, so it sits near weak inversion (0.32 V source-gate
drop) and the 6400-fin header holds its ratio to within about 10% down to
0.17 V of drop. The ring stages grew to 2000/3000 fins, which holds the ring
supply near 0.45 V at tt and 0.48 V at ss. The bottom band now moves only 9%
between tt and ss. Both cases were hand runs of the ring deck
(build/work/vco, bands 0 and 15, three control points) at tt, ss and ff.
