vmid buffer short of its high level at ss
=========================================

vmid is driven by a slvt NMOS follower inside an OTA loop. In the first cut
the follower had 32 fins at 60 uA, and at ss its gate sat 0.12 V under vdd
at the high level. The OTA's PMOS load left saturation there, the loop gain
collapsed, and vmid stepped by 66.8 mV against 76 mV at ss (73.0 mV against
80 mV at tt), which would bias the loop-gain trim by 12% (.op at both vstep
levels, build/proto/vmidtest.py, schematic).

The follower now has 128 fins at 40 uA, which lowers its gate by about 70 mV,
and the OTA has l=60n inputs and l=100n loads. The residual offset, about
3.5 mV at the high level and about 1 mV at the low level at every corner, is
made up by placing the divider taps 0.5% and 0.1% of vdd higher. The pump
bench reads a step of 79.3 mV at tt and 74.1 mV at ss (-0.9% and -2.5%).
