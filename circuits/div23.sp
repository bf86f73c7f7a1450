* div23: static CMOS 2/3 cell for the second to fourth stages
.subckt div23 in pin modin out modout vdd vss

* local clocks
Nc1 ckb in vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 4 fins of transmission gates and 2 clocked devices, about 1.2 fF
Nc2 ckb in vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matches c1
Nc3 ck ckb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as c1, the other phase
Nc4 ck ckb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matches c3

* state logic, qd = nand(qb, hb) so q' = nor(q, h)
Ng1 qd qb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ gate into one transmission gate, 1 fin
Ng2 qd hb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ matches g1
Ng3 qd qb gq vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two in series, twice g1
Ng4 gq hb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matches g3

* state flop, qb is the complement of the state
Nq1 qd ckb qm vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ master gate, open while in is low, 1 fin is enough at 180 ps
Nq2 qd ck qm vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ matches the n side of the gate
Nq3 qmi qm vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ master inverter into one gate and one feedback device
Nq4 qmi qm vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ matches the n side
Nq5 qfp qmi vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, minimum so the gate overrides it
Nq6 qm ckb qfp vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, on while in is high
Nq7 qm ck qfn vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, on while in is high
Nq8 qfn qmi vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, minimum
Nq9 qmi ck qs vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ slave gate, open while in is high
Nq10 qmi ckb qs vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ matches the n side of the gate
Nq11 qb qs vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ slave inverter, drives two inverters and two gates, about 1 fF
Nq12 qb qs vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matches the n side
Nq13 qgp qb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, minimum
Nq14 qs ck qgp vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, on while in is low
Nq15 qs ckb qgn vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, on while in is low
Nq16 qgn qb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, minimum

* swallow, hb = nand(modout, pin); the state flop reads it only at the edge that ends the modout cycle
Nh1 hb modout vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ as g1
Nh2 hb pin vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ as g1
Nh3 hb modout gh vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as g3
Nh4 gh pin vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as g3

* modout logic, md = nand(q, modin)
Ng11 md q vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ as g1
Ng12 md modin vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ as g1
Ng13 md q gm vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as g3
Ng14 gm modin vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as g3

* modout flop
Nm1 md ckb mm vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ master gate, open while in is low, 1 fin is enough at 180 ps
Nm2 md ck mm vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ matches the n side of the gate
Nm3 mmi mm vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ master inverter into one gate and one feedback device
Nm4 mmi mm vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ matches the n side
Nm5 mfp mmi vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, minimum so the gate overrides it
Nm6 mm ckb mfp vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, on while in is high
Nm7 mm ck mfn vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, on while in is high
Nm8 mfn mmi vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, minimum
Nm9 mmi ck ms vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ slave gate, open while in is high
Nm10 mmi ckb ms vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ matches the n side of the gate
Nm11 mb ms vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ slave inverter, drives two inverters and two gates, about 1 fF
Nm12 mb ms vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matches the n side
Nm13 mgp mb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, minimum
Nm14 ms ck mgp vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, on while in is low
Nm15 ms ckb mgn vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, on while in is low
Nm16 mgn mb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper, minimum

* outputs
No1 q qb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 gates of the modout logic, about 0.5 fF
No2 q qb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matches o1
No3 out qb vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ clock of the next cell or the output latch, about 1 fF and wire
No4 out qb vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ matches o3
No5 modout mb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ modin of the cell before and the swallow gate, about 1.3 fF
No6 modout mb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ matches o5

Cckb ckb vss {cwire}
Cck ck vss {cwire}
Cqd qd vss {cwire}
Cgq gq vss {cwire}
Cqm qm vss {cwire}
Cqmi qmi vss {cwire}
Cqs qs vss {cwire}
Cqfp qfp vss {cwire}
Cqfn qfn vss {cwire}
Cqgp qgp vss {cwire}
Cqgn qgn vss {cwire}
Cmd md vss {cwire}
Cgm gm vss {cwire}
Chb hb vss {cwire}
Cgh gh vss {cwire}
Cmm mm vss {cwire}
Cmmi mmi vss {cwire}
Cms ms vss {cwire}
Cmfp mfp vss {cwire}
Cmfn mfn vss {cwire}
Cmgp mgp vss {cwire}
Cmgn mgn vss {cwire}
Cq q vss {cwire}
Cqb qb vss {cwire}
Cmb mb vss {cwire}
.ends div23
