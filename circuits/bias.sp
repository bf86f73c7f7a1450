* portem bias: Vref/R pump current scaled by icp, switched-capacitor ring current, vmid at two levels
.subckt bias en ref vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss

* enable buffer
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum, static
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum, static
Nenp enable enb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum, static
Nenn enable enb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum, static

* reference divider
* One string gives vdd/2 for both loops (vdd/2 over Rsense sets the pump current, and V = vdd/2 across the
* switched capacitors sets the ring current) and the two vmid levels, 0.30 V and 0.38 V at 0.7 V. The taps
* sit 0.1% and 0.5% of vdd above 120/280 and 152/280, which makes up the vmid buffer's offset.
Nhead rtop enb vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ header, 2.5 uA, drop about 2 mV
Rhigh rtop taphigh {126.6e3*res_scale}
Rhalf taphigh half {13.4e3*res_scale}
Rlow half taplow {19.7e3*res_scale}
Rbot taplow vss {120.3e3*res_scale}
Cdecouple half vss {100e-15*cap_scale}

* vmid level select
Nhighn taphigh vstep level vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nhighp taphigh vstepb level vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nlown taplow vstepb level vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nlowp taplow vstep level vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nvstepbp vstepb vstep vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nvstepbn vstepb vstep vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Cselect level vss {200e-15*cap_scale}

* vmid buffer
* A wide slvt follower inside an OTA loop drives vmid, so that the preset switch sees a source under 100 Ohm.
* The buffer sinks only its 40 uA bias, which covers ctrl's discharge through the filter after a step down.
Nvplus vdiode level vtail vss nmos_slvt l=60n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ slvt, input down to 0.28 V at ss
Nvminus follow vmid vtail vss nmos_slvt l=60n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07
Nvdiode vdiode vdiode vdd vdd pmos_lvt l=100n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ l=100n for gain
Nvload follow vdiode vdd vdd pmos_lvt l=100n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nvtail vtail nbias vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 5 uA
Nfollow vdd follow vmid vss nmos_slvt l=20n nfin=128 asej=9.331e-14 adej=9.331e-14 psej=6.912e-06 pdej=6.912e-06 $ 0.3 uA a fin, keeps follow 0.19 V under vdd at ss
Nvsink vmid nbias vss vss nmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ 40 uA, sinks ctrl's step through the preset switch
Cbuffer follow vss {1e-12*cap_scale}
Nfollowoff follow enb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ disable

* pump current, vdd/2 over R
Nref refmid pbias vdd vdd pmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ 10 uA, 0.62 uA a fin
Nrefc sense pbias refmid vdd pmos_slvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=1.728e-06 pdej=1.728e-06 $ self-cascode, as on every pump scaling leg
Rsense sense vss {36.0e3*res_scale}
Ntailcopy nbias pbias vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ 2.5 uA for the amplifier tails
Nbias nbias nbias vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ tail reference diode, 2.5 uA
Cdecouplep pbias vdd {200e-15*cap_scale}

* icp bit buffers
Nicpbp0 icpb0 icp0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ static
Nicpbn0 icpb0 icp0 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nicpbp1 icpb1 icp1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nicpbn1 icpb1 icp1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nicpbp2 icpb2 icp2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nicpbn2 icpb2 icp2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nicpbp3 icpb3 icp3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nicpbn3 icpb3 icp3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08

* pump scaling, icp0 and icp1
* Four PMOS legs on pbias feed nscale, weighted 38 : 6 : 13 : 2 so that codes 0 to 3 give 38, 44, 51 and 59.
* The last leg takes its gate from glo0 through a gate of its own, so it is on only with icp0 and icp1 both.
* We switch the gates rather than the drains, which leaves no switch drop in an on leg. Every leg has a
* slvt device of twice its fins on top (self-cascode), because nscale moves with the code.
Nlo lomid pbias vdd vdd pmos_lvt l=20n nfin=38 asej=2.77e-14 adej=2.77e-14 psej=2.052e-06 pdej=2.052e-06 $ 38 fins
Nloc nscale pbias lomid vdd pmos_slvt l=20n nfin=76 asej=5.54e-14 adej=5.54e-14 psej=4.104e-06 pdej=4.104e-06
Nlo0 lo0mid glo0 vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ 6 fins
Nlo0c nscale glo0 lo0mid vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07
Nlo0sn pbias icp0 glo0 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nlo0sp pbias icpb0 glo0 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nlo0off glo0 icp0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nlo1 lo1mid glo1 vdd vdd pmos_lvt l=20n nfin=13 asej=9.477e-15 adej=9.477e-15 psej=7.02e-07 pdej=7.02e-07 $ 13 fins
Nlo1c nscale glo1 lo1mid vdd pmos_slvt l=20n nfin=26 asej=1.895e-14 adej=1.895e-14 psej=1.404e-06 pdej=1.404e-06
Nlo1sn pbias icp1 glo1 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nlo1sp pbias icpb1 glo1 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nlo1off glo1 icp1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nlo01 lo01mid glo01 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 fins
Nlo01c nscale glo01 lo01mid vdd pmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nlo01sn glo0 icp1 glo01 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nlo01sp glo0 icpb1 glo01 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nlo01off glo01 icp1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08

* pump scaling, icp2 and icp3
* NMOS legs on nscale into pscale, weighted 19 : 15 : 42 : 33 for 1, 1.79, 3.21 and 5.74. Both stages aim
* at 1.157 a step rather than 1.15, which makes up the 4% that the bias and pump mirrors lose over the
* codes at ss and keeps 8:1 there. Bottoms are l=100n and tops slvt with four times the fins, so pscale's
* 0.15 V swing moves a ratio by under 1%.
Nscale nsmid nscale vss vss nmos_lvt l=100n nfin=64 asej=4.666e-14 adej=4.666e-14 psej=3.456e-06 pdej=3.456e-06 $ about 0.2 to 0.3 uA a fin
Nscalec nscale nscale nsmid vss nmos_slvt l=20n nfin=256 asej=1.866e-13 adej=1.866e-13 psej=1.382e-05 pdej=1.382e-05
Nhi himid nscale vss vss nmos_lvt l=100n nfin=19 asej=1.385e-14 adej=1.385e-14 psej=1.026e-06 pdej=1.026e-06 $ 19 fins
Nhic pscale nscale himid vss nmos_slvt l=20n nfin=76 asej=5.54e-14 adej=5.54e-14 psej=4.104e-06 pdej=4.104e-06
Nhi2 hi2mid ghi2 vss vss nmos_lvt l=100n nfin=15 asej=1.093e-14 adej=1.093e-14 psej=8.1e-07 pdej=8.1e-07 $ 15 fins
Nhi2c pscale ghi2 hi2mid vss nmos_slvt l=20n nfin=60 asej=4.374e-14 adej=4.374e-14 psej=3.24e-06 pdej=3.24e-06
Nhi2sn nscale icp2 ghi2 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nhi2sp nscale icpb2 ghi2 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nhi2off ghi2 icpb2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nhi3 hi3mid ghi3 vss vss nmos_lvt l=100n nfin=42 asej=3.062e-14 adej=3.062e-14 psej=2.268e-06 pdej=2.268e-06 $ 42 fins
Nhi3c pscale ghi3 hi3mid vss nmos_slvt l=20n nfin=168 asej=1.225e-13 adej=1.225e-13 psej=9.072e-06 pdej=9.072e-06
Nhi3sn nscale icp3 ghi3 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nhi3sp nscale icpb3 ghi3 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nhi3off ghi3 icpb3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nhi23 hi23mid ghi23 vss vss nmos_lvt l=100n nfin=33 asej=2.406e-14 adej=2.406e-14 psej=1.782e-06 pdej=1.782e-06 $ 33 fins, code 11 to 12 runs 0.3% over its design step at ss
Nhi23c pscale ghi23 hi23mid vss nmos_slvt l=20n nfin=132 asej=9.623e-14 adej=9.623e-14 psej=7.128e-06 pdej=7.128e-06
Nhi23sn ghi2 icp3 ghi23 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nhi23sp ghi2 icpb3 ghi23 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nhi23off ghi23 icpb3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08

* pump reference out
Npscale psmid pscale vdd vdd pmos_lvt l=100n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=2.16e-06 pdej=2.16e-06 $ 40 fins set icp 0 at 6.4 uA
Npscalec pscale pscale psmid vdd pmos_slvt l=20n nfin=160 asej=1.166e-13 adej=1.166e-13 psej=8.64e-06 pdej=8.64e-06
Nibias ibmid pscale vdd vdd pmos_lvt l=100n nfin=9 asej=6.561e-15 adej=6.561e-15 psej=4.86e-07 pdej=4.86e-07 $ 9/40 of pscale, 1.6 uA at code 0
Nibiasc ibias pscale ibmid vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06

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
Nsink x gate sinksource vss nmos_lvt l=100n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ 25 uA, long so the degenerated pair copies within 12% under 15 mV at ff
Rsink sinksource vss {4e3*res_scale} $ 0.1 V at tt, halves the mirror's error; more leaves the amplifier no room at ss
Ngateoff gate enb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ disable

* ripple filter and output mirror
* One section takes the reference's ripple down tenfold, so that ivco's ripple shifts the mean that the
* vco's filter settles to by well under 0.1%. The noise filter for ivco is in the vco, behind its diode.
Rripple gate mirror {30e3*res_scale} $ its noise reaches the ring through the vco's filter only
Cripple mirror vss {200e-15*cap_scale} $ 26 MHz with Rripple, under a tenth of the 250 MHz ripple
Nivco ivco mirror ivcosource vss nmos_lvt l=100n nfin=64 asej=4.666e-14 adej=4.666e-14 psej=3.456e-06 pdej=3.456e-06 $ 8 x Nsink, 200 uA
Rivco ivcosource vss {500*res_scale} $ Rsink over 8
Nmirroroff mirror enb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ disable

* wire load
Cenb enb vss {cwire}
Cenable enable vss {cwire}
Crtop rtop vss {cwire}
Ctaphigh taphigh vss {cwire}
Chalf half vss {cwire}
Ctaplow taplow vss {cwire}
Clevel level vss {cwire}
Cvstepb vstepb vss {cwire}
Cvdiode vdiode vss {cwire}
Cvtail vtail vss {cwire}
Cfollow follow vss {cwire}
Cnbias nbias vss {cwire}
Csense sense vss {cwire}
Crefmid refmid vss {cwire}
Cpbias pbias vss {cwire}
Cicpb0 icpb0 vss {cwire}
Cicpb1 icpb1 vss {cwire}
Cicpb2 icpb2 vss {cwire}
Cicpb3 icpb3 vss {cwire}
Clomid lomid vss {cwire}
Cnscale nscale vss {cwire}
Clo0mid lo0mid vss {cwire}
Cglo0 glo0 vss {cwire}
Clo1mid lo1mid vss {cwire}
Cglo1 glo1 vss {cwire}
Clo01mid lo01mid vss {cwire}
Cglo01 glo01 vss {cwire}
Cnsmid nsmid vss {cwire}
Chimid himid vss {cwire}
Cpscale pscale vss {cwire}
Chi2mid hi2mid vss {cwire}
Cghi2 ghi2 vss {cwire}
Chi3mid hi3mid vss {cwire}
Cghi3 ghi3 vss {cwire}
Chi23mid hi23mid vss {cwire}
Cghi23 ghi23 vss {cwire}
Cpsmid psmid vss {cwire}
Cibmid ibmid vss {cwire}
Camir amir vss {cwire}
Catail atail vss {cwire}
Ckick kick vss {cwire}
Cclkb clkb vss {cwire}
Cnands nands vss {cwire}
Cclk clk vss {cwire}
Cnor1s nor1s vss {cwire}
Cphase1 phase1 vss {cwire}
Clate2 late2 vss {cwire}
Cnor2s nor2s vss {cwire}
Cphase2 phase2 vss {cwire}
Clate1 late1 vss {cwire}
Cphase1b phase1b vss {cwire}
Cphase2b phase2b vss {cwire}
Cplatea platea vss {cwire}
Cplateb plateb vss {cwire}
Cx x vss {cwire}
Cbmir bmir vss {cwire}
Cbtail btail vss {cwire}
Cgate gate vss {cwire}
Cmirror mirror vss {cwire}
Csinksource sinksource vss {cwire}
Civcosource ivcosource vss {cwire}
Ccomp comp vss {cwire}
.ends bias
