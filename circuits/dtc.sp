* dtc: 8-bit digital-to-time converter, three switched-capacitor inverter stages built from one cell

.subckt dtc in out c0 c1 c2 c3 c4 c5 c6 c7 vdd vss

* switch gate drivers
Ni0n cb0 c0 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin a cell, so every cell sees the same gate bounce
Ni0p cb0 c0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nj0n cp0 cb0 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin a cell, so every cell sees the same gate bounce
Nj0p cp0 cb0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Ni1n cb1 c1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ one fin a cell, so every cell sees the same gate bounce
Ni1p cb1 c1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nj1n cp1 cb1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ one fin a cell, so every cell sees the same gate bounce
Nj1p cp1 cb1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ni2n cb2 c2 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ one fin a cell, so every cell sees the same gate bounce
Ni2p cb2 c2 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nj2n cp2 cb2 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ one fin a cell, so every cell sees the same gate bounce
Nj2p cp2 cb2 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ni3n cb3 c3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin a cell, so every cell sees the same gate bounce
Ni3p cb3 c3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nj3n cp3 cb3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin a cell, so every cell sees the same gate bounce
Nj3p cp3 cb3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Ni4n cb4 c4 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ one fin a cell, so every cell sees the same gate bounce
Ni4p cb4 c4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nj4n cp4 cb4 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ one fin a cell, so every cell sees the same gate bounce
Nj4p cp4 cb4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ni5n cb5 c5 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ one fin a cell, so every cell sees the same gate bounce
Ni5p cb5 c5 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nj5n cp5 cb5 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ one fin a cell, so every cell sees the same gate bounce
Nj5p cp5 cb5 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ni6n cb6 c6 vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ one fin a cell, so every cell sees the same gate bounce
Ni6p cb6 c6 vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07
Nj6n cp6 cb6 vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ one fin a cell, so every cell sees the same gate bounce
Nj6p cp6 cb6 vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07
Ni7n cb7 c7 vss vss nmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ one fin a cell, so every cell sees the same gate bounce
Ni7p cb7 c7 vdd vdd pmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07
Nj7n cp7 cb7 vss vss nmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ one fin a cell, so every cell sees the same gate bounce
Nj7p cp7 cb7 vdd vdd pmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07

* input buffer
Na1n a1 in vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 fins, light load on the reference buffer
Na1p a1 in vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Na2n a2 a1 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ 4 fins, sharp edge into the 8-fin stage-1 driver
Na2p a2 a1 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07

* stage 1, c0 c1 c2
Nd1n x1 a2 vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ 8 fins, a cell here weighs an eighth of a stage-2 cell (1.5 ps at tt)
Nd1p x1 a2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ resets the node between edges
Ns0_0 x1 cb0 y0_0 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt0_0 x1 cp0 y0_0 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc0_0 y0_0 cb0 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu0_0 y0_0 vss {0.85f*cap_scale} $ cell, the same in every stage
Ns1_0 x1 cb1 y1_0 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt1_0 x1 cp1 y1_0 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc1_0 y1_0 cb1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu1_0 y1_0 vss {0.85f*cap_scale} $ cell, the same in every stage
Ns1_1 x1 cb1 y1_1 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt1_1 x1 cp1 y1_1 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc1_1 y1_1 cb1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu1_1 y1_1 vss {0.85f*cap_scale} $ cell, the same in every stage
Ns2_0 x1 cb2 y2_0 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt2_0 x1 cp2 y2_0 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc2_0 y2_0 cb2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu2_0 y2_0 vss {0.85f*cap_scale} $ cell, the same in every stage
Ns2_1 x1 cb2 y2_1 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt2_1 x1 cp2 y2_1 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc2_1 y2_1 cb2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu2_1 y2_1 vss {0.85f*cap_scale} $ cell, the same in every stage
Ns2_2 x1 cb2 y2_2 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt2_2 x1 cp2 y2_2 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc2_2 y2_2 cb2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu2_2 y2_2 vss {0.85f*cap_scale} $ cell, the same in every stage
Ns2_3 x1 cb2 y2_3 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt2_3 x1 cp2 y2_3 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc2_3 y2_3 cb2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu2_3 y2_3 vss {0.85f*cap_scale} $ cell, the same in every stage
Nr1n r1 x1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 fins, sharp edge into the next driver and its reset device
Nr1p r1 x1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* stage 2, c3 c4 c5
Nd2n x2 r1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ 1 fin, sets the stage gain (8 LSB a cell)
Nd2p x2 r1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ resets the node between edges
Ns3_0 x2 cb3 y3_0 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt3_0 x2 cp3 y3_0 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc3_0 y3_0 cb3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu3_0 y3_0 vss {0.85f*cap_scale} $ cell, the same in every stage
Ns4_0 x2 cb4 y4_0 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt4_0 x2 cp4 y4_0 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc4_0 y4_0 cb4 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu4_0 y4_0 vss {0.85f*cap_scale} $ cell, the same in every stage
Ns4_1 x2 cb4 y4_1 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt4_1 x2 cp4 y4_1 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc4_1 y4_1 cb4 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu4_1 y4_1 vss {0.85f*cap_scale} $ cell, the same in every stage
Ns5_0 x2 cb5 y5_0 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt5_0 x2 cp5 y5_0 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc5_0 y5_0 cb5 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu5_0 y5_0 vss {0.85f*cap_scale} $ cell, the same in every stage
Ns5_1 x2 cb5 y5_1 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt5_1 x2 cp5 y5_1 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc5_1 y5_1 cb5 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu5_1 y5_1 vss {0.85f*cap_scale} $ cell, the same in every stage
Ns5_2 x2 cb5 y5_2 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt5_2 x2 cp5 y5_2 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc5_2 y5_2 cb5 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu5_2 y5_2 vss {0.85f*cap_scale} $ cell, the same in every stage
Ns5_3 x2 cb5 y5_3 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt5_3 x2 cp5 y5_3 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc5_3 y5_3 cb5 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu5_3 y5_3 vss {0.85f*cap_scale} $ cell, the same in every stage
Nr2n r2 x2 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ 3 fins, sharp edge into the next driver and its reset device
Nr2p r2 x2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07

* stage 3, c6 c7
Nd3n x3 r2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ 1 fin like stage 2, so the 8:1 ratio holds at every corner
Nd3p x3 r2 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ 4 fins reset about 45 fF within the 2 ns half period at ss
Cb3 x3 vss {4f*cap_scale} $ fixed load, keeps code 0 slow against the input edge so the first unit weighs like the others
Ns6_0 x3 cb6 y6_0 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt6_0 x3 cp6 y6_0 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc6_0 y6_0 cb6 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu6_0 y6_0 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns6_1 x3 cb6 y6_1 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt6_1 x3 cp6 y6_1 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc6_1 y6_1 cb6 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu6_1 y6_1 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns6_2 x3 cb6 y6_2 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt6_2 x3 cp6 y6_2 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc6_2 y6_2 cb6 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu6_2 y6_2 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns6_3 x3 cb6 y6_3 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt6_3 x3 cp6 y6_3 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc6_3 y6_3 cb6 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu6_3 y6_3 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns6_4 x3 cb6 y6_4 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt6_4 x3 cp6 y6_4 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc6_4 y6_4 cb6 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu6_4 y6_4 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns6_5 x3 cb6 y6_5 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt6_5 x3 cp6 y6_5 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc6_5 y6_5 cb6 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu6_5 y6_5 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns6_6 x3 cb6 y6_6 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt6_6 x3 cp6 y6_6 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc6_6 y6_6 cb6 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu6_6 y6_6 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns6_7 x3 cb6 y6_7 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt6_7 x3 cp6 y6_7 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc6_7 y6_7 cb6 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu6_7 y6_7 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_0 x3 cb7 y7_0 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_0 x3 cp7 y7_0 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_0 y7_0 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_0 y7_0 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_1 x3 cb7 y7_1 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_1 x3 cp7 y7_1 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_1 y7_1 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_1 y7_1 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_2 x3 cb7 y7_2 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_2 x3 cp7 y7_2 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_2 y7_2 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_2 y7_2 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_3 x3 cb7 y7_3 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_3 x3 cp7 y7_3 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_3 y7_3 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_3 y7_3 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_4 x3 cb7 y7_4 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_4 x3 cp7 y7_4 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_4 y7_4 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_4 y7_4 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_5 x3 cb7 y7_5 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_5 x3 cp7 y7_5 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_5 y7_5 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_5 y7_5 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_6 x3 cb7 y7_6 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_6 x3 cp7 y7_6 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_6 y7_6 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_6 y7_6 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_7 x3 cb7 y7_7 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_7 x3 cp7 y7_7 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_7 y7_7 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_7 y7_7 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_8 x3 cb7 y7_8 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_8 x3 cp7 y7_8 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_8 y7_8 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_8 y7_8 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_9 x3 cb7 y7_9 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_9 x3 cp7 y7_9 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_9 y7_9 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_9 y7_9 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_10 x3 cb7 y7_10 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_10 x3 cp7 y7_10 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_10 y7_10 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_10 y7_10 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_11 x3 cb7 y7_11 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_11 x3 cp7 y7_11 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_11 y7_11 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_11 y7_11 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_12 x3 cb7 y7_12 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_12 x3 cp7 y7_12 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_12 y7_12 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_12 y7_12 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_13 x3 cb7 y7_13 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_13 x3 cp7 y7_13 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_13 y7_13 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_13 y7_13 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_14 x3 cb7 y7_14 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_14 x3 cp7 y7_14 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_14 y7_14 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_14 y7_14 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Ns7_15 x3 cb7 y7_15 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate, conducts over the whole swing
Nt7_15 x3 cp7 y7_15 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ transmission gate
Nc7_15 y7_15 cb7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ holds an unused cell at vss
Cu7_15 y7_15 vss {0.9f*cap_scale} $ cell, 6% over the others to bring a unit of 8 cells to 64 LSB
Nr3an r3a x3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge
Nr3ap r3a x3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nr3bn r3b r3a vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ restores the slow edge
Nr3bp r3b r3a vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08

Non out r3b vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ rise under 15 ps into the pfd ref input
Nop out r3b vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* wire load
Ccb0 cb0 vss {cwire}
Ccp0 cp0 vss {cwire}
Ccb1 cb1 vss {cwire}
Ccp1 cp1 vss {cwire}
Ccb2 cb2 vss {cwire}
Ccp2 cp2 vss {cwire}
Ccb3 cb3 vss {cwire}
Ccp3 cp3 vss {cwire}
Ccb4 cb4 vss {cwire}
Ccp4 cp4 vss {cwire}
Ccb5 cb5 vss {cwire}
Ccp5 cp5 vss {cwire}
Ccb6 cb6 vss {cwire}
Ccp6 cp6 vss {cwire}
Ccb7 cb7 vss {cwire}
Ccp7 cp7 vss {cwire}
Ca1 a1 vss {cwire}
Ca2 a2 vss {cwire}
Cx1 x1 vss {cwire}
Cy0_0 y0_0 vss {cwire}
Cy1_0 y1_0 vss {cwire}
Cy1_1 y1_1 vss {cwire}
Cy2_0 y2_0 vss {cwire}
Cy2_1 y2_1 vss {cwire}
Cy2_2 y2_2 vss {cwire}
Cy2_3 y2_3 vss {cwire}
Cr1 r1 vss {cwire}
Cx2 x2 vss {cwire}
Cy3_0 y3_0 vss {cwire}
Cy4_0 y4_0 vss {cwire}
Cy4_1 y4_1 vss {cwire}
Cy5_0 y5_0 vss {cwire}
Cy5_1 y5_1 vss {cwire}
Cy5_2 y5_2 vss {cwire}
Cy5_3 y5_3 vss {cwire}
Cr2 r2 vss {cwire}
Cx3 x3 vss {cwire}
Cy6_0 y6_0 vss {cwire}
Cy6_1 y6_1 vss {cwire}
Cy6_2 y6_2 vss {cwire}
Cy6_3 y6_3 vss {cwire}
Cy6_4 y6_4 vss {cwire}
Cy6_5 y6_5 vss {cwire}
Cy6_6 y6_6 vss {cwire}
Cy6_7 y6_7 vss {cwire}
Cy7_0 y7_0 vss {cwire}
Cy7_1 y7_1 vss {cwire}
Cy7_2 y7_2 vss {cwire}
Cy7_3 y7_3 vss {cwire}
Cy7_4 y7_4 vss {cwire}
Cy7_5 y7_5 vss {cwire}
Cy7_6 y7_6 vss {cwire}
Cy7_7 y7_7 vss {cwire}
Cy7_8 y7_8 vss {cwire}
Cy7_9 y7_9 vss {cwire}
Cy7_10 y7_10 vss {cwire}
Cy7_11 y7_11 vss {cwire}
Cy7_12 y7_12 vss {cwire}
Cy7_13 y7_13 vss {cwire}
Cy7_14 y7_14 vss {cwire}
Cy7_15 y7_15 vss {cwire}
Cr3a r3a vss {cwire}
Cr3b r3b vss {cwire}

.ends dtc
