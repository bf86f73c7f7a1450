vmid low by the enable header's drop
====================================

The first cut of the bias block set vmid with a 40 kOhm divider under an
8-fin enable header and expected 0.335 V. The tt hand run of the bias bench
(build/work/biasbuf, schematic) read 0.307 V with a 2 uA load: the header
dropped 16 mV at 17.5 uA, because one lvt fin has about 7 kOhm of on-resistance
at full gate drive, and the 10 kOhm source lost another 20 mV to the load.

We halved the divider to a 5 kOhm source, doubled the header to 16 fins, and
trimmed the ratio up by the header's drop. The same run now reads 0.325 V
with 2 uA drawn, which puts the unloaded level at 0.335 V.
