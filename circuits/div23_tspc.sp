* div23_tspc: first 2/3 cell of the divider, TSPC, clocked by the ring
.subckt div23_tspc in pin modin out modout vdd vss

* state flop, qb' = nand(qb, hb) so q' = nor(q, h)
Nqa1 qx in qp vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ clock device next to the output, so the data stack cannot share charge onto it while the clock is high
Nqa2 qp qb vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ in series with qa1, same size
Nqa3 qp hb vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ matches qa2
Nqa4 qx qb qn vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two in series, about 10 ps into stage 2 (FO4 9.6 ps at 2 fins, tt table)
Nqa5 qn hb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matches qa4
Nqa6 qy in vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ precharge within the low half period into 3 gates
Nqa7 qy qx qe vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ stage 2 fast against stage 3, so the dip on qb at a rising clock stays short
Nqa8 qe in vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ in series with qa7, same size
Nqa9 qb qy vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ drives 6 fins of inverters and 4 gates, about 1.6 fF
Nqa10 qb in qf vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ pull-down of qb, also the dip path while qy falls
Nqa11 qf qy vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ in series with qa10, same size
Cqp qp vss {cwire}
Cqx qx vss {cwire}
Cqn qn vss {cwire}
Cqy qy vss {cwire}
Cqe qe vss {cwire}
Cqb qb vss {cwire}
Cqf qf vss {cwire}

* q for the cell's own flops
Nqi1 q qb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 gates of the modout flop, about 0.6 fF
Nqi2 q qb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matches qi1
Cq q vss {cwire}

* out, clock of the next cell
Noi1 out qb vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ clock input of div23 (about 1.5 fF) and wire, 8 ps edges
Noi2 out qb vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ matches oi1

* swallow, hb = nand(modout, pin); the state flop reads it only at the edge that ends the modout cycle
Nha1 hb modout vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 gates of the state flop, settles within one input period
Nha2 hb pin vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matches ha1
Nha3 hb modout hn vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two in series, as qa4
Nha4 hn pin vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matches ha3
Chb hb vss {cwire}
Chn hn vss {cwire}

* modout flop, mb' = nand(q, modin)
Nma1 mx in mp vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ clock device next to the output, so the data stack cannot share charge onto it while the clock is high
Nma2 mp q vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as ha2
Nma3 mp modin vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as ha2
Nma4 mx q mn vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two in series, as qa4
Nma5 mn modin vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matches ma4
Nma6 my in vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ precharge, as qa6
Nma7 my mx me vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as qa7
Nma8 me in vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as qa8
Nma9 mb my vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the modout inverter, 2 fins
Nma10 mb in mf vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as qa10
Nma11 mf my vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as qa11
Nmi1 modout mb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ swallow gate and wire, the first cell's modout goes nowhere else
Nmi2 modout mb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matches mi1
Cmp mp vss {cwire}
Cmx mx vss {cwire}
Cmn mn vss {cwire}
Cmy my vss {cwire}
Cme me vss {cwire}
Cmb mb vss {cwire}
Cmf mf vss {cwire}
.ends div23_tspc
