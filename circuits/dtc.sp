* dtc: 8-bit digital-to-time converter, three switched-capacitor inverter stages

.subckt dtc in out c0 c1 c2 c3 c4 c5 c6 c7 vdd vss

* switch gate drivers
Ni0n cb0 c0 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ static, one fin a unit so every unit sees the same gate bounce
Ni0p cb0 c0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ static, one fin a unit so every unit sees the same gate bounce
Ni1n cb1 c1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static, one fin a unit so every unit sees the same gate bounce
Ni1p cb1 c1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static, one fin a unit so every unit sees the same gate bounce
Ni2n cb2 c2 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ static, one fin a unit so every unit sees the same gate bounce
Ni2p cb2 c2 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ static, one fin a unit so every unit sees the same gate bounce
Ni3n cb3 c3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ static, one fin a unit so every unit sees the same gate bounce
Ni3p cb3 c3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ static, one fin a unit so every unit sees the same gate bounce
Nj3n cp3 cb3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ static, one fin a unit so every unit sees the same gate bounce
Nj3p cp3 cb3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ static, one fin a unit so every unit sees the same gate bounce
Ni4n cb4 c4 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static, one fin a unit so every unit sees the same gate bounce
Ni4p cb4 c4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static, one fin a unit so every unit sees the same gate bounce
Nj4n cp4 cb4 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static, one fin a unit so every unit sees the same gate bounce
Nj4p cp4 cb4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static, one fin a unit so every unit sees the same gate bounce
Ni5n cb5 c5 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ static, one fin a unit so every unit sees the same gate bounce
Ni5p cb5 c5 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ static, one fin a unit so every unit sees the same gate bounce
Nj5n cp5 cb5 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ static, one fin a unit so every unit sees the same gate bounce
Nj5p cp5 cb5 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ static, one fin a unit so every unit sees the same gate bounce
Ni6n cb6 c6 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ static, one fin a unit so every unit sees the same gate bounce
Ni6p cb6 c6 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ static, one fin a unit so every unit sees the same gate bounce
Ni7n cb7 c7 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static, one fin a unit so every unit sees the same gate bounce
Ni7p cb7 c7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static, one fin a unit so every unit sees the same gate bounce

* stage 1, c0 c1 c2
Nd1n x1 in vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ 3 fin, sets the stage gain (1.7 ps a unit at tt)
Nd1p x1 in vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ resets the node between edges
Cb1 x1 vss {0.5f*cap_scale} $ fixed load, moves code 0 onto the slope of the units
Ns0_0 x1 cb0 y0_0 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ switch, 2 fins keep its lag small against the edge
Nc0_0 y0_0 cb0 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vss
Cu0_0 y0_0 vss {0.23f*cap_scale} $ unit of 1 LSB
Ns1_0 x1 cb1 y1_0 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ switch, 2 fins keep its lag small against the edge
Nc1_0 y1_0 cb1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vss
Cu1_0 y1_0 vss {0.23f*cap_scale} $ unit of 1 LSB
Ns1_1 x1 cb1 y1_1 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ switch, 2 fins keep its lag small against the edge
Nc1_1 y1_1 cb1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vss
Cu1_1 y1_1 vss {0.23f*cap_scale} $ unit of 1 LSB
Ns2_0 x1 cb2 y2_0 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ switch, 2 fins keep its lag small against the edge
Nc2_0 y2_0 cb2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vss
Cu2_0 y2_0 vss {0.23f*cap_scale} $ unit of 1 LSB
Ns2_1 x1 cb2 y2_1 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ switch, 2 fins keep its lag small against the edge
Nc2_1 y2_1 cb2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vss
Cu2_1 y2_1 vss {0.23f*cap_scale} $ unit of 1 LSB
Ns2_2 x1 cb2 y2_2 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ switch, 2 fins keep its lag small against the edge
Nc2_2 y2_2 cb2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vss
Cu2_2 y2_2 vss {0.23f*cap_scale} $ unit of 1 LSB
Ns2_3 x1 cb2 y2_3 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ switch, 2 fins keep its lag small against the edge
Nc2_3 y2_3 cb2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vss
Cu2_3 y2_3 vss {0.23f*cap_scale} $ unit of 1 LSB
Nr1an r1a x1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge
Nr1ap r1a x1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge
Nr1bn r1b r1a vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge
Nr1bp r1b r1a vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge

* stage 2, c3 c4 c5
Nd2n x2 r1b vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ resets the node between edges
Nd2p x2 r1b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ 1 fin, sets the stage gain (8 LSB a unit)
Ns3_0 x2 cp3 y3_0 vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ switch, 4 fins keep its lag small against the edge
Nc3_0 y3_0 cp3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vdd
Cu3_0 y3_0 vss {0.775f*cap_scale} $ unit of 8 LSB
Ns4_0 x2 cp4 y4_0 vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ switch, 4 fins keep its lag small against the edge
Nc4_0 y4_0 cp4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vdd
Cu4_0 y4_0 vss {0.775f*cap_scale} $ unit of 8 LSB
Ns4_1 x2 cp4 y4_1 vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ switch, 4 fins keep its lag small against the edge
Nc4_1 y4_1 cp4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vdd
Cu4_1 y4_1 vss {0.775f*cap_scale} $ unit of 8 LSB
Ns5_0 x2 cp5 y5_0 vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ switch, 4 fins keep its lag small against the edge
Nc5_0 y5_0 cp5 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vdd
Cu5_0 y5_0 vss {0.775f*cap_scale} $ unit of 8 LSB
Ns5_1 x2 cp5 y5_1 vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ switch, 4 fins keep its lag small against the edge
Nc5_1 y5_1 cp5 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vdd
Cu5_1 y5_1 vss {0.775f*cap_scale} $ unit of 8 LSB
Ns5_2 x2 cp5 y5_2 vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ switch, 4 fins keep its lag small against the edge
Nc5_2 y5_2 cp5 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vdd
Cu5_2 y5_2 vss {0.775f*cap_scale} $ unit of 8 LSB
Ns5_3 x2 cp5 y5_3 vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ switch, 4 fins keep its lag small against the edge
Nc5_3 y5_3 cp5 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vdd
Cu5_3 y5_3 vss {0.775f*cap_scale} $ unit of 8 LSB
Nr2an r2a x2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge
Nr2ap r2a x2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge
Nr2bn r2b r2a vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge
Nr2bp r2b r2a vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge

* stage 3, c6 c7
Nd3n x3 r2b vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ 1 fin, sets the stage gain (64 LSB a unit)
Nd3p x3 r2b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ resets the node between edges
Cb3 x3 vss {6f*cap_scale} $ fixed load, moves code 0 onto the slope of the units
Ns6_0 x3 cb6 y6_0 vdd pmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ switch, 16 fins keep its lag small against the edge
Nc6_0 y6_0 cb6 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vss
Cu6_0 y6_0 vss {10.8f*cap_scale} $ unit of 64 LSB
Ns7_0 x3 cb7 y7_0 vdd pmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ switch, 16 fins keep its lag small against the edge
Nc7_0 y7_0 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vss
Cu7_0 y7_0 vss {10.8f*cap_scale} $ unit of 64 LSB
Ns7_1 x3 cb7 y7_1 vdd pmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ switch, 16 fins keep its lag small against the edge
Nc7_1 y7_1 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused unit at vss
Cu7_1 y7_1 vss {10.8f*cap_scale} $ unit of 64 LSB
Nr3an r3a x3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge
Nr3ap r3a x3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge
Nr3bn r3b r3a vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge
Nr3bp r3b r3a vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge

Non out r3b vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ rise under 15 ps into the pfd ref input
Nop out r3b vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ rise under 15 ps into the pfd ref input

* wire load
Ccb0 cb0 vss {cwire}
Ccb1 cb1 vss {cwire}
Ccb2 cb2 vss {cwire}
Ccb3 cb3 vss {cwire}
Ccp3 cp3 vss {cwire}
Ccb4 cb4 vss {cwire}
Ccp4 cp4 vss {cwire}
Ccb5 cb5 vss {cwire}
Ccp5 cp5 vss {cwire}
Ccb6 cb6 vss {cwire}
Ccb7 cb7 vss {cwire}
Cx1 x1 vss {cwire}
Cy0_0 y0_0 vss {cwire}
Cy1_0 y1_0 vss {cwire}
Cy1_1 y1_1 vss {cwire}
Cy2_0 y2_0 vss {cwire}
Cy2_1 y2_1 vss {cwire}
Cy2_2 y2_2 vss {cwire}
Cy2_3 y2_3 vss {cwire}
Cr1a r1a vss {cwire}
Cr1b r1b vss {cwire}
Cx2 x2 vss {cwire}
Cy3_0 y3_0 vss {cwire}
Cy4_0 y4_0 vss {cwire}
Cy4_1 y4_1 vss {cwire}
Cy5_0 y5_0 vss {cwire}
Cy5_1 y5_1 vss {cwire}
Cy5_2 y5_2 vss {cwire}
Cy5_3 y5_3 vss {cwire}
Cr2a r2a vss {cwire}
Cr2b r2b vss {cwire}
Cx3 x3 vss {cwire}
Cy6_0 y6_0 vss {cwire}
Cy7_0 y7_0 vss {cwire}
Cy7_1 y7_1 vss {cwire}
Cr3a r3a vss {cwire}
Cr3b r3b vss {cwire}

.ends dtc
