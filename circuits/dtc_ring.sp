* dtc_ring: passes ref to the DTC, or closes the DTC into a pulse ring for the gain calibration
.subckt dtc_ring ref cal dtc_out dtc_in cal_clk vdd vss

* cal complement
Ncalbn calb cal vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 fins, drives three gate pairs and two switch gates
Ncalbp calb cal vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ the same fins as its NMOS

* reference path, open while cal is low
Npassn ref calb dtc_in vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ transmission gate, 4 fins add about 2 ps to refbuf's edge into the DTC's 2-fin input
Npassp ref cal dtc_in vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ the switch's PMOS, as its NMOS

* ring drive, open while cal is high
Nringinn ringin qb vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ 3 fins give an edge under 15 ps through the switch
Nringinp ringin qb vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Nringn ringin cal dtc_in vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ transmission gate, 3 fins
Nringp ringin calb dtc_in vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the switch's PMOS, as its NMOS

* timed edge back from the DTC, gated by cal
Noutnpa outn_m calb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ calb at the supply end, on while cal is high
Noutnpb outn dtc_out outn_m vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ series pull-up
Noutnna outn calb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 fins, all the load that ref_d gains
Noutnnb outn dtc_out vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as the other NMOS
Nfirepa fire_m calb vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ calb at the supply end, as in outn
Nfirepb fire outn fire_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Nfirena fire calb vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ 3 fins drive the latch and the divider's clock
Nfirenb fire outn vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS

* Latch: fire clears q (dtc_in falls), set raises it again. While cal is low, set is held
* high, so q stays high and the ring drive stands high behind its open switch.
Nqpa q_m qb vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ qb at the supply end: low when fire rises, so the stack node is at vdd
Nqpb q fire q_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Nqna q qb vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ 3 fins, like a kit x1 NOR
Nqnb q fire vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Nqbpa qb_m set vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ set at the supply end: low when q falls
Nqbpb qb q qb_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Nqbna qb set vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ 3 fins, like a kit x1 NOR
Nqbnb qb q vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS

* Off-time chain. q high clears every stage at once through the NOR pull-downs, so the
* chain is at rest again before the next fire, even at code 0 at ff. Stages 2 to 16 hang on
* qd rather than q. A falling NOR input charges the floating node of its pull-up stack by an
* amount that depends on how long it was high, and on q that made the period depend on the
* code (doc/failure_dtc_ring_history.rst). qd only has to be low before b1 falls.
Na1pa a1_m q vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na1pb a1 q a1_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na1na a1 q vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ 3 fins, its series pull-up charges the stage load slowly
Na1nb a1 q vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca1 a1 vss {9f*cap_scale} $ 9 fF, small enough to clear at code 0 at ff, with b1 still falling well after qd
Nb1n b1 a1 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ 3 fins restore the slow edge
Nb1p b1 a1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Nqnn qn q vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 fins, buffers q for the stages
Nqnp qn q vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ the same fins as its NMOS
Nqdn qd qn vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ 6 fins pull fifteen stage inputs fully low before b1 falls
Nqdp qd qn vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ the same fins as its NMOS
Na2pa a2_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ qd at the supply end, so the stack node is at vdd before b falls
Na2pb a2 b1 a2_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na2na a2 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a1
Na2nb a2 b1 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca2 a2 vss {6.5f*cap_scale} $ 6.5 fF a stage: sixteen stages reset the DTC at code 255 and hold cal_clk under 800 MHz at ff, and each clears within the shortest DTC delay
Nb2n b2 a2 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb2p b2 a2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na3pa a3_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na3pb a3 b2 a3_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na3na a3 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na3nb a3 b2 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca3 a3 vss {6.5f*cap_scale} $ as a2
Nb3n b3 a3 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb3p b3 a3 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na4pa a4_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na4pb a4 b3 a4_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na4na a4 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na4nb a4 b3 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca4 a4 vss {6.5f*cap_scale} $ as a2
Nb4n b4 a4 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb4p b4 a4 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na5pa a5_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na5pb a5 b4 a5_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na5na a5 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na5nb a5 b4 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca5 a5 vss {6.5f*cap_scale} $ as a2
Nb5n b5 a5 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb5p b5 a5 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na6pa a6_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na6pb a6 b5 a6_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na6na a6 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na6nb a6 b5 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca6 a6 vss {6.5f*cap_scale} $ as a2
Nb6n b6 a6 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb6p b6 a6 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na7pa a7_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na7pb a7 b6 a7_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na7na a7 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na7nb a7 b6 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca7 a7 vss {6.5f*cap_scale} $ as a2
Nb7n b7 a7 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb7p b7 a7 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na8pa a8_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na8pb a8 b7 a8_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na8na a8 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na8nb a8 b7 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca8 a8 vss {6.5f*cap_scale} $ as a2
Nb8n b8 a8 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb8p b8 a8 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na9pa a9_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na9pb a9 b8 a9_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na9na a9 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na9nb a9 b8 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca9 a9 vss {6.5f*cap_scale} $ as a2
Nb9n b9 a9 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb9p b9 a9 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na10pa a10_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na10pb a10 b9 a10_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na10na a10 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na10nb a10 b9 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca10 a10 vss {6.5f*cap_scale} $ as a2
Nb10n b10 a10 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb10p b10 a10 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na11pa a11_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na11pb a11 b10 a11_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na11na a11 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na11nb a11 b10 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca11 a11 vss {6.5f*cap_scale} $ as a2
Nb11n b11 a11 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb11p b11 a11 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na12pa a12_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na12pb a12 b11 a12_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na12na a12 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na12nb a12 b11 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca12 a12 vss {6.5f*cap_scale} $ as a2
Nb12n b12 a12 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb12p b12 a12 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na13pa a13_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na13pb a13 b12 a13_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na13na a13 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na13nb a13 b12 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca13 a13 vss {6.5f*cap_scale} $ as a2
Nb13n b13 a13 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb13p b13 a13 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na14pa a14_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na14pb a14 b13 a14_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na14na a14 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na14nb a14 b13 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca14 a14 vss {6.5f*cap_scale} $ as a2
Nb14n b14 a14 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb14p b14 a14 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na15pa a15_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na15pb a15 b14 a15_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na15na a15 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na15nb a15 b14 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca15 a15 vss {6.5f*cap_scale} $ as a2
Nb15n b15 a15 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as b1
Nb15p b15 a15 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS
Na16pa a16_m qd vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Na16pb a16 b15 a16_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Na16na a16 qd vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as a2
Na16nb a16 b15 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Ca16 a16 vss {6.5f*cap_scale} $ as a2

* set, forced high while cal is low
Nsetbpa setb_m calb vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up, the same fins as the NMOS
Nsetbpb setb a16 setb_m vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ series pull-up
Nsetbna setb calb vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ 3 fins, like a kit x1 NOR
Nsetbnb setb a16 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ as the other NMOS
Nsetn set setb vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ 3 fins, like a kit x1 inverter
Nsetp set setb vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS

* Divide by 2 (CAL_DIVIDE), a static master-slave toggle clocked by fire. It holds its
* state and draws only leakage while cal is low.
Nfirebn fireb fire vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ 1 fin: fire sees one small gate pair whatever the flop holds, so its edge does not alternate
Nfirebp fireb fire vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ the same fins as its NMOS
Nclkn clk fireb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 fins drive four switch gates
Nclkp clk fireb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ the same fins as its NMOS
Nmastern half fireb m1 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, 2 fins, open while fire is low
Nmasterp half clk m1 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ the switch's PMOS, as its NMOS
Nm2n m2 m1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 fins drive the slave switch and the keeper
Nm2p m2 m1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ the same fins as its NMOS
Nm3n m3 m2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ 1 fin, a weak keeper for m1 while fire is high
Nm3p m3 m2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ the same fins as its NMOS
Nmholdn m3 clk m1 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ 1 fin, the keeper switch
Nmholdp m3 fireb m1 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ the switch's PMOS, as its NMOS
Nslaven m2 clk half vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, 2 fins, open while fire is high
Nslavep m2 fireb half vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ the switch's PMOS, as its NMOS
Ns2n s2 half vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 fins drive the output inverter and the keeper
Ns2p s2 half vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ the same fins as its NMOS
Ns3n s3 s2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ 1 fin, a weak keeper for half while fire is low
Ns3p s3 s2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ the same fins as its NMOS
Nsholdn s3 fireb half vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ 1 fin, the keeper switch
Nsholdp s3 clk half vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ the switch's PMOS, as its NMOS
Noutn cal_clk s2 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ 3 fins drive the counter's clock input and its wire
Noutp cal_clk s2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the same fins as its NMOS

* wire load
Ccalb calb vss {cwire}
Cringin ringin vss {cwire}
Coutn outn vss {cwire}
Cfire fire vss {cwire}
Cq q vss {cwire}
Cqb qb vss {cwire}
Cqn qn vss {cwire}
Cqd qd vss {cwire}
Cb1 b1 vss {cwire}
Cb2 b2 vss {cwire}
Cb3 b3 vss {cwire}
Cb4 b4 vss {cwire}
Cb5 b5 vss {cwire}
Cb6 b6 vss {cwire}
Cb7 b7 vss {cwire}
Cb8 b8 vss {cwire}
Cb9 b9 vss {cwire}
Cb10 b10 vss {cwire}
Cb11 b11 vss {cwire}
Cb12 b12 vss {cwire}
Cb13 b13 vss {cwire}
Cb14 b14 vss {cwire}
Cb15 b15 vss {cwire}
Csetb setb vss {cwire}
Cset set vss {cwire}
Cfireb fireb vss {cwire}
Cclk clk vss {cwire}
Cm1 m1 vss {cwire}
Cm2 m2 vss {cwire}
Cm3 m3 vss {cwire}
Chalf half vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}

.ends dtc_ring

