Ten cycles on transistors drift off lock after the ivco filter
==============================================================

With 100 pF at ivco, the ring current relaxes with a time constant of about
120 ns at tt. The loop bench's bias run lasts 62 reference periods and its
pre-roll two, so neither shows a drift that small, and the ten cycles on
transistors start from whatever ivco the bias run handed over.

The first start took ivco from the mean of the ring loop's gate. In the ten
cycles the ring ran 0.15% faster than in the pre-roll, and the phase error
grew by 6 ps a cycle to 78 ps (loop bench at tt, schematic). The second start
runs the bias block with ivco near its settled level and sets ivco where
Nivco's mean current over the run puts it, 2% above the first estimate. The
drift fell to about 1.5 ps a cycle, but the error still reached 23 ps in the
last cycle, over the bench's 20 ps limit (loop bench at tt, schematic).

Not fixed. A pre-roll long enough to see ivco's drift would cost several
CPU minutes. A cheaper start is an operating point of the whole IP with the
switched capacitors held and their mean current injected, as the bias noise
function does for the bias block alone, which would settle ivco exactly.

The 100 pF was then taken out of circuits/bias.sp, the three-section RC
filter at Nivco's gate restored, and the loop bench's bias run went back to
ending on its simulated node voltages. The filter's noise (design review
R17) stays open until a filter is found that also starts within the bias
wait.

The ring current's noise filter now sits at Nf's gate inside the vco, with a
timer that shorts its resistor for the first 0.75 us after en, so the bias
block and ivco start as fast as with the RC filter (bias noise estimate).
The loop bench's ring runs must then hold Nf's gate where the filter
settles, with a source at the bias run's ivco, because a start under uic
leaves the filter's capacitor to vdd charged to the wrong side. A run of the
loop bench at tt with that change met every row: the largest phase error of
the ten cycles on transistors was 3.69 ps, the correction sign +1 and the
count error 0, in 28.6 CPU minutes.
