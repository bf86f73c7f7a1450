Charge pump static charge from break-before-make
================================================

With the steering pairs driven straight from kit NOR2 and NAND2 gates, the
UP pair broke before it made by about 5 ps. The common node of the sink leg
was left floating, the 40 uA source pulled it down, and the out switch then
took that charge from out. The pump delivered a net -0.17 fC with zero phase
error, about 4 ps of static offset, so a 2 ps lead of fb still gave charge of
the wrong sign (build/work/pfdcp, tranpc.py, tt, schematic).

The drivers are now transistor NOR2 and NAND2 gates skewed so that each pair
makes before it breaks, and the UP driver's pull-down was trimmed until equal
45 ps UP and DN pulses gave a net charge under 0.01 fC at tt (cpsym.py).
