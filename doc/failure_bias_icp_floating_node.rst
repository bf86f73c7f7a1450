Bias operating point lost at ff through a floating switch node
==============================================================

The first cut of the icp scaling switched the leg that needs two bits through
two transmission gates in series, from pbias (or nscale) to the leg's gate.
With both bits low, the node between the two gates touched only off devices.
At ff (-40 C) their leakage is too small to define it, and the operating
point of bias and pump failed at codes 0, 4 and 12 to 15 (gmin and source
stepping both gave up). The hand deck that found it runs one .op per code
on the bias block loaded by the pump (build/proto/biasdc.sp, schematic).

The leg now takes its gate from the gate of the icp0 leg (or the icp2 leg)
through one gate controlled by the second bit, so every node is driven by a
switch or a pull-up in every code. The same deck now finds the operating point
at all 16 codes at tt, ss and ff.
