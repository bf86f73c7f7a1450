* portem bias: Vref/R pump current, switched-capacitor ring current, vmid
.subckt bias en ref ibias ivco vmid vdd vss

* enable buffer
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum, static
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum, static
Nenp enable enb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum, static
Nenn enable enb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum, static

* reference divider
* One tap at vdd/2 serves both loops: vdd/2 over Rsense sets the pump current and V = vdd/2 across the switched capacitors sets the ring current.
Nhead rtop enb vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ header, 2.5 uA, drop about 2 mV
Rtop rtop half {140e3*res_scale}
Rbot half vss {140e3*res_scale}
Cdecouple half vss {100e-15*cap_scale}

* vmid divider, 5 kOhm source
* The ratio is trimmed up by the header drop (about 16 mV at tt).
Nmhead mtop enb vdd vdd pmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ header, 35 uA, drop about 16 mV
Rmtop mtop vmid {10.2e3*res_scale}
Rmbot vmid vss {9.8e3*res_scale}
Cmid vmid vss {2e-12*cap_scale}

* pump current, vdd/2 over R
Nref sense pbias vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ 10 uA, 2.5 uA a fin, gm/ID 12
Rsense sense vss {35e3*res_scale}
Nibias ibias pbias vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ 1:1 copy of Nref into the pump diode
Ntailcopy nbias pbias vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ 2.5 uA for the amplifier tails
Nbias nbias nbias vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ tail reference diode, 2.5 uA
Cdecouplep pbias vdd {200e-15*cap_scale}

* pump loop amplifier, input common mode vdd/2
Nasense amir sense atail vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ slvt for tail headroom at ff, gm/ID 25
Naref pbias half atail vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ matches Nasense
Namir amir amir vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ mirror load, 1.25 uA
Naout pbias amir vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ mirror load, 1.25 uA
Natail atail nbias vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ 2.5 uA tail

* start-up
* kick rises through the resistor whenever the tail bias is dead, and pulls pbias down until current flows.
Rkick enable kick {1e6*res_scale}
Nkicksense kick nbias vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ sinks 0.7 uA easily at nbias 0.3 V
Nkick pbias kick vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ pulls pbias about 0.3 V down

* disable
Npoff pbias enable vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ holds every PMOS mirror off
Nnboff nbias enb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ tails off

* phase generator
Nckp1 clkb ref vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NAND2, ref gated by enable
Nckp2 clkb enable vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NAND2
Nckn1 clkb ref nands vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NAND2
Nckn2 nands enable vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NAND2
Nclkp clk clkb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ inverter
Nclkn clk clkb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ inverter
Nnor1pa nor1s clk vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ NOR2 stack, twice the NMOS
Nnor1pb phase1 late2 nor1s vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ NOR2 stack
Nnor1na phase1 clk vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR2
Nnor1nb phase1 late2 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR2
Nnor2pa nor2s clkb vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ NOR2 stack, twice the NMOS
Nnor2pb phase2 late1 nor2s vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ NOR2 stack
Nnor2na phase2 clkb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR2
Nnor2nb phase2 late1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ NOR2
Nph1bp phase1b phase1 vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ drives 24 switch fins
Nph1bn phase1b phase1 vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ drives 24 switch fins
Nph2bp phase2b phase2 vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ drives 24 switch fins
Nph2bn phase2b phase2 vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ drives 24 switch fins
Nlate1p late1 phase1b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ non-overlap delay
Nlate1n late1 phase1b vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ non-overlap delay
Nlate2p late2 phase2b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ non-overlap delay
Nlate2n late2 phase2b vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ non-overlap delay

* switched capacitors, interleaved
* Each plate is charged to vdd in one phase and shares with x in the other, so x gets a packet every half cycle.
Cswitcha platea vss {133e-15*cap_scale}
Cswitchb plateb vss {133e-15*cap_scale}
Nchargea platea phase2b vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ Ron x C about 0.14 ns
Nchargeb plateb phase1b vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ Ron x C about 0.14 ns
Ndumpap platea phase1b x vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ transmission gate at x about 0.35 V
Ndumpan platea phase1 x vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ transmission gate
Ndumpbp plateb phase2b x vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ transmission gate
Ndumpbn plateb phase2 x vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ transmission gate
Chold x vss {1e-12*cap_scale}

* ring current loop amplifier, input common mode vdd/2
Nbx bmir x btail vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ slvt for tail headroom, gm/ID 25 at 2.5 uA
Nbref gate half btail vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ matches Nbx
Nbmir bmir bmir vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror load, 2.5 uA
Nbout gate bmir vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror load, 2.5 uA
Nbtail btail nbias vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 5 uA tail, slews the Miller capacitor at 10 mV/ns
Rzero gate comp {5e3*res_scale}
Cmiller comp x {0.5e-12*cap_scale}
Nsink x gate vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ 25 uA, gm/ID 18, Vds matched to ivco
Ngateoff gate enb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ disable

* ripple filter and output mirror
Rripple1 gate filter1 {30e3*res_scale}
Cripple1 filter1 vss {200e-15*cap_scale}
Rripple2 filter1 filter2 {100e3*res_scale}
Cripple2 filter2 vss {60e-15*cap_scale}
Rripple3 filter2 mirror {300e3*res_scale}
Cripple3 mirror vss {20e-15*cap_scale}
Nivco ivco mirror vss vss nmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ 2x Nsink, 50 uA
Nmirroroff mirror enb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ disable

* wire load
Cenb enb vss {cwire}
Cenable enable vss {cwire}
Crtop rtop vss {cwire}
Chalf half vss {cwire}
Cmtop mtop vss {cwire}
Csense sense vss {cwire}
Cpbias pbias vss {cwire}
Cnbias nbias vss {cwire}
Camir amir vss {cwire}
Catail atail vss {cwire}
Ckick kick vss {cwire}
Cclkb clkb vss {cwire}
Cnands nands vss {cwire}
Cclk clk vss {cwire}
Cnor1s nor1s vss {cwire}
Cnor2s nor2s vss {cwire}
Cphase1 phase1 vss {cwire}
Cphase2 phase2 vss {cwire}
Cphase1b phase1b vss {cwire}
Cphase2b phase2b vss {cwire}
Clate1 late1 vss {cwire}
Clate2 late2 vss {cwire}
Cplatea platea vss {cwire}
Cplateb plateb vss {cwire}
Cx x vss {cwire}
Cbmir bmir vss {cwire}
Cbtail btail vss {cwire}
Cgate gate vss {cwire}
Ccomp comp vss {cwire}
Cfilter1 filter1 vss {cwire}
Cfilter2 filter2 vss {cwire}
Cmirror mirror vss {cwire}
.ends bias
