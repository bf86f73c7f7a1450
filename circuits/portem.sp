* Portem clock generator, analog top level
.subckt portem ref_in en preset vstep icp0 icp1 icp2 icp3 p0 p1 p2 p3 c0 c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 b3 stepup stepdown ref_clk div_clk dtc_ring cal_clk early out vdd vss
xrefbuf ref_in ref_clk vdd vss refbuf
xdtc_ring ref_clk dtc_ring ref_d dtc_in cal_clk vdd vss dtc_ring
xdtc dtc_in ref_d c0 c1 c2 c3 c4 c5 c6 c7 vdd vss dtc
* While dtc_ring is high the pfd sees ring edges on ref_d. The logic holds preset then,
* which forces both pump legs idle and ties ctrl to vmid.
xpfd ref_d div_clk up upb dn dnb early vdd vss pfd
xcp up upb dn dnb ibias preset vmid ctrl vdd vss cp
xlf ctrl vss lf
xvco ctrl b0 b1 b2 b3 stepup stepdown ivco vco_out vdd vss vco
xmmd vco_out p0 p1 p2 p3 div_clk vdd vss mmd
xbias en ref_clk vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss bias
xoutbuf vco_out out vdd vss outbuf

* wire load
Cref_d ref_d vss {cwire}
Cdtc_in dtc_in vss {cwire}
Cup up vss {cwire}
Cupb upb vss {cwire}
Cdn dn vss {cwire}
Cdnb dnb vss {cwire}
Cibias ibias vss {cwire}
Civco ivco vss {cwire}
Cvmid vmid vss {cwire}
Cctrl ctrl vss {cwire}
Cvco_out vco_out vss {cwire}
.ends portem
