* portem output buffer
.subckt outbuf in out vdd vss
Nbufp1 stage1 in vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ light load on the ring's output inverter
Nbufn1 stage1 in vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ light load on the ring's output inverter
Nbufp2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=3.78e-07 pdej=3.78e-07 $ taper 3, PMOS 1.2x
Nbufn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ taper 3
Nbufp3 out stage2 vdd vdd pmos_lvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.296e-06 pdej=1.296e-06 $ 20 fF in about 20 ps at tt, PMOS 1.2x for equal edges
Nbufn3 out stage2 vss vss nmos_lvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06 $ 20 fF in about 20 ps at tt
Cstage1 stage1 vss {cwire}
Cstage2 stage2 vss {cwire}
.ends outbuf
