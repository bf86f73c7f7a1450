* portem reference buffer
.subckt refbuf in out vdd vss
Ninp1 stage1 in vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small first stage, slow input edge
Ninn1 stage1 in vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ small first stage, slow input edge
Ninp2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ taper 2
Ninn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ taper 2
Ninp3 stage3 stage2 vdd vdd pmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ taper 2.5
Ninn3 stage3 stage2 vss vss nmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.4e-07 pdej=5.4e-07 $ taper 2.5
Ninp4 out stage3 vdd vdd pmos_lvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.296e-06 pdej=1.296e-06 $ 5 ps edges at tt into about 5 fF, margin for a heavier DTC input
Ninn4 out stage3 vss vss nmos_lvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.296e-06 pdej=1.296e-06 $ 5 ps edges at tt into about 5 fF, margin for a heavier DTC input
Cstage1 stage1 vss {cwire}
Cstage2 stage2 vss {cwire}
Cstage3 stage3 vss {cwire}
.ends refbuf
