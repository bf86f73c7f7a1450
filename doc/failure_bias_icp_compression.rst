Pump scaling short of 8:1 from channel-length modulation
========================================================

The first cut of the icp scaling used plain l=60n mirrors for the icp2 and
icp3 legs and for the output to the pump. Over the codes, pscale moved from
0.42 to 0.28 V and the pump's diode at ibias from 0.26 to 0.36 V, so the
mirror ratios drifted with the code. Code 15 gave 7.25 times code 0 at tt and
6.84 at ss against 8.14 (.op per code, build/proto/biasdc.sp, schematic),
and the steps at the stage boundaries ran from 12 to 17%.

Every mirror of the scaling now has a slvt device of twice or four times the
fins on top (self-cascode), the bottoms of the NMOS stage and of the output
are l=100n, and Nref is built like the legs, so the pump reference follows
vdd/2 over Rsense at every corner. The pump's own mirrors still lose about
4% over the codes at ss, so the leg weights aim at 1.157 a step. The pump
bench now reads 8.63:1 at tt and 8.26:1 at ss at 0.335 V, in steps of 15.1
to 16.0% at tt and 14.0 to 16.3% at ss.
