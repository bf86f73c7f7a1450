Ring bench without an operating point at ff
===========================================

The ring bench reads every band at four control voltages. It used to run
each of the 64 points as its own 6 ns transient from rest, and 4.5 ns of
each run went on waiting for the ivco mirror gate and the ring supply
(vring) to settle. The bench took 6.4 to 7.1 CPU minutes a corner, against
a budget of 10.

We tried to start each run from the operating point instead, with one ring
node held by ``.ic`` and no uic. At ff, band 15 with ctrl at 0.42 V, Newton
found no operating point (gmin stepping and source stepping both failed, and
the transient stopped with "Transient op failed, timestep too small" at node
ivco). Where the operating point did converge it saved nothing. The ring
stands still in it, so vring sits about 0.12 V above its level in oscillation
(0.57 V against 0.45 V at tt, band 0, ctrl 0.42 V). When the ring starts,
vring falls and pulls the mirror gate down by about 50 mV through the
header's gate-drain capacitance, and the frequency then settles with the
same 0.7 ns time constant as from rest, from the fast side. Both cases were
hand runs of the ring deck (build/dev/ring_exp, bands 0 and 15, ctrl 0.25
and 0.42 V, 10 ns) at tt, ss and ff.

The bench now runs one transient from rest for each control voltage and
steps the band bits in turn, each through 1 kOhm. At a given control
voltage vring moves by less than 1 mV from band 0 to band 15, so a band
step leaves the mirror where it was and the ring recovers in a few cycles.
Each band is held for two cycles for every bit that the step turns over,
two spare cycles and two read cycles, sized for the cycle length at ss. The
step from band 7 to band 8 turns over all four bits and needs six cycles to
come within 0.02%. A band with fewer cycles in front of its read fails the
bench. The read covers exactly two cycles, because the divider's first cell
loads out differently on alternate cycles and their lengths differ by about
0.3%.

The old 4.5 to 6 ns window read band 0 at ctrl 0.42 V at ss 0.09% below its
settled frequency (10 ns run). The new reads are within 0.03% of it, which
accounts for the rise of fmin at ss and for most of the change in kf of
band 0. The figures in the table below come from the ring bench (schematic),
with the old and the new bench run side by side at each corner.

==========  ==============  ==============  ==================  ===========
corner      fmin_ghz        fmax_ghz        band_overlap_pct    CPU minutes
==========  ==============  ==============  ==================  ===========
tt          4.1604, 4.1612  9.4340, 9.4341  18.774, 18.766      6.9, 2.1
ss          3.7542, 3.7568  7.6004, 7.6021  3.988, 3.992        6.9, 2.1
ff          4.4305, 4.4312  12.051, 12.052  42.932, 42.916      7.1, 2.4
==========  ==============  ==============  ==================  ===========

Each cell gives the old bench first and the new bench second. The fractional
gain of every band moved by less than 0.8%, and power_mw by less than 0.1%.
