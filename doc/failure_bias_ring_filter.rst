Ring-current filter that slowed the switched-capacitor loop
===========================================================

To bring the ring current's noise under its jitter line, the three-section
RC filter at Nivco's gate (30, 100 and 300 kOhm) was first replaced by one
section of 10 kOhm and 20 pF. That capacitor hung on the output of the
switched-capacitor loop's amplifier, whose 5 uA tail slews it at about
0.1 V/us. The loop had not settled after 400 ns, and the bias noise function
found its operating point at 16 uA of ivco instead of 50 uA (model/bias.py,
clocked run at tt, schematic).

The filter was then made 100 pF from ivco to vdd. With the vco's diode (0.85 mS at
tt) it puts the noise corner near 1.3 MHz, and it filters Nivco's and Nsink's
own noise as well as the amplifier's. The gate of Nivco is driven directly, since
at 2 MHz even a 20 kOhm gate resistor was the largest source on ivco.
Charging 100 pF at 50 uA takes about 0.6 us, so the loop bench starts its
bias run with ivco near its settled level and then sets ivco where Nivco's
mean current over the run puts it, instead of waiting. Setting it from the
mean of the ring loop's gate left Nivco's current 2% low, because the gate's
ripple raises the mean current, and the ring then sped up by 0.15% within the
ten cycles on transistors (loop bench at tt, schematic).

That filter was taken out again in its turn, because ivco relaxes too slowly
for the sequencer's bias wait and the loop bench's start (failure note on the
ivco start), and the three-section RC filter is back in place.
