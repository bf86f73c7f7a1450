DTC bit weights off binary
==========================

The first dtc schematic gave each bit one switch and one capacitor sized by its
weight. A hand run of the dtc bench at tt showed the stage-1 bits at 4.6, 8.1
and 14.7 ps instead of 1:2:4, because every switched node carries its own
0.15 fF of wire, which is as large as the 0.15 fF LSB capacitor and does not
scale with the weight.

The stages are now built from identical unit cells (switch, clamp, capacitor
and wire), so bit k of a stage is 2^k copies of the same cell. The gate
drivers are sized one fin a unit for the same reason. The next tt run gave
stage-1 steps of 1.45, 3.04 and 6.43 ps for one, two and four units.

The same runs showed a second failure: with a floating unused capacitor the
transient's operating point needed gmin stepping, which ended in a singular
matrix warning at ss. Every unused unit is now held at a rail by a clamp, and
the bench starts Newton from the rest levels of every node.
