* vco: three-stage current-starved ring with a 4-bit capacitor bank
.subckt vco ctrl b0 b1 b2 b3 stepup stepdown ivco out vdd vss

* split header: fixed part mirrored from ivco, fine range on ctrl
* Every leg has its own source resistor at 300 Ohm over its ratio to Nd. The degeneration cuts the pair's
* error under a 15 mV offset from 39% to 19% at ff, where gm/ID is near 25, for 5% of current at ss.
Nd ivco ivco dsource vdd pmos_lvt l=40n nfin=125 asej=9.113e-14 adej=9.113e-14 psej=6.75e-06 pdej=6.75e-06 $ 200 uA at 1.6 uA a fin; denser would push Nf into triode at ss
Rd vdd dsource {300*res_scale} $ 56 mV at tt
Nf vring hold fsource vdd pmos_lvt l=40n nfin=4250 asej=3.098e-12 adej=3.098e-12 psej=0.0002295 pdej=0.0002295 $ 34 x Nd, the part that no step switches
Rf vdd fsource {8.824*res_scale} $ 300 Ohm / 34
Cfsource fsource vss {cwire}
Cdsource dsource vss {cwire}

* coarse step of the fixed current
* Legs on hold with a switch in the drain, so a step settles in a few ns. Opening a drain still moves about
* 15 fC of gate charge onto hold (0.1% of ring current), which decays with the filter.
Nfdown downmid hold downsource vdd pmos_lvt l=40n nfin=2000 asej=1.458e-12 adej=1.458e-12 psej=0.000108 pdej=0.000108 $ 16 x Nd, on unless stepdown: nominal 50 x, down 32%, which brings band 0 at ff under 4.5 GHz with 15 mV on every pair
Rfdown vdd downsource {18.75*res_scale} $ 300 Ohm / 16
Nswdown vring stepdown downmid vdd pmos_lvt l=20n nfin=2000 asej=1.458e-12 adej=1.458e-12 psej=0.000108 pdej=0.000108 $ about 10 mV of drop at 3.2 mA
Nfup upmid hold upsource vdd pmos_lvt l=40n nfin=1500 asej=1.093e-12 adej=1.093e-12 psej=8.1e-05 pdej=8.1e-05 $ 12 x Nd, up 24% on the nominal, which gives 5 to 7% at ss where the legs are short of drain voltage
Rfup vdd upsource {25*res_scale} $ 300 Ohm / 12
Nswup vring stepupb upmid vdd pmos_lvt l=20n nfin=1500 asej=1.093e-12 adej=1.093e-12 psej=8.1e-05 pdej=8.1e-05 $ about 10 mV of drop at 2.4 mA
Nstepupbp stepupb stepup vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static
Nstepupbn stepupb stepup vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static
Cdownmid downmid vss {cwire}
Cupmid upmid vss {cwire}
Cdownsource downsource vss {cwire}
Cupsource upsource vss {cwire}
Cstepupb stepupb vss {cwire}
Nc vring ctrl vdd vdd pmos_lvt l=40n nfin=850 asej=6.196e-13 adej=6.196e-13 psej=4.59e-05 pdej=4.59e-05 $ 0.2 to 3 mA over ctrl 0.42 to 0.25 V, fine range 29% at tt and 11% at ss
Cvring vring vss {cwire}

* header filter
* Nd's channel noise and the bias block's reach Nf's gate through a 20 kHz low-pass (tt). Nf's gate
* takes no DC but 1 to 5 nA of gate leakage, which would leave hold up to 0.6% of ring current off
* ivco through Rhold. Ncomp's channel sits on hold with its gate at vss and draws most of it back out.
Rhold ivco hold {80e3*res_scale} $ the largest noise left on the ring current, kept down by the leakage's drop
Chold hold vdd {100e-12*cap_scale} $ to Nf's source, so supply noise moves gate and source together; settles against Nd's 1.7 mS while the bypass is closed
Ncomp hold vss hold vdd pmos_lvt l=40n nfin=3000 asej=2.187e-12 adej=2.187e-12 psej=0.000162 pdej=0.000162 $ gate leakage of the same kind as Nf's
Cwirehold hold vss {cwire}

* fast start
* Rhold alone would take 50 us to settle hold. Nbypassn and Nbypassp short it while a timer, started
* when ivco first sinks current, ramps to an inverter's threshold, and Nd's gm settles hold in the
* meantime. When ivco rests at vdd (bias off) Rclear empties the timer again.
Nbypassn ivco fast hold vss nmos_lvt l=20n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=5.184e-06 pdej=5.184e-06 $ with Nbypassp about 0.2 kOhm at ss, half of Nd's 1/gm
Nbypassp ivco slow hold vdd pmos_lvt l=20n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=5.184e-06 pdej=5.184e-06
Ntimer timer ivco timersource vdd pmos_lvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin of Nd, 1.6 uA
Rtimer vdd timersource {37.5e3*res_scale} $ Rd times Nd's fins
Ctimersource timersource vss {cwire}
Ctimer timer vss {2.5e-12*cap_scale} $ opens the bypass 0.72 to 0.89 us after en (ff to ss), once hold has settled
Rclear timer vss {2e6*res_scale} $ takes 0.2 uA from the ramp, clears it in 4 us when the bias is off
Nfastp fast timer vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nfastn fast timer vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nslowp slow fast vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nslown slow fast vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Cwiretimer timer vss {cwire}
Cfast fast vss {cwire}
Cslow slow vss {cwire}

* band bits, inverted so a larger code switches in less capacitance
Nbn0 bb0 b0 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static, drives switch gates only
Nbp0 bb0 b0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static
Cbb0 bb0 vss {cwire}
Nbn1 bb1 b1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static, drives switch gates only
Nbp1 bb1 b1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static
Cbb1 bb1 vss {cwire}
Nbn2 bb2 b2 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static, drives switch gates only
Nbp2 bb2 b2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static
Cbb2 bb2 vss {cwire}
Nbn3 bb3 b3 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static, drives switch gates only
Nbp3 bb3 b3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ static
Cbb3 bb3 vss {cwire}

* stage 1
Nrn1 n1 n3 vss vss nmos_lvt l=40n nfin=2000 asej=1.458e-12 adej=1.458e-12 psej=0.000108 pdej=0.000108 $ twice minimum length for flicker noise, 23 ps a stage at 7.25 GHz
Nrp1 n1 n3 vring vdd pmos_lvt l=40n nfin=3000 asej=2.187e-12 adej=2.187e-12 psej=0.000162 pdej=0.000162 $ 1.5 x nmos fins, holds vring near 0.45 V at 10 mA so the header stays saturated
Cn1 n1 vss {cwire}
Cf1 n1 vss {400f*cap_scale} $ fixed load, sets the top band with the devices' own 0.5 pF
Cb10 n1 s10 {64f*cap_scale} $ bank bit 0, 1 x 64 fF, about 5% a step at the top band
Ns10 s10 bb0 vss vss nmos_lvt l=20n nfin=88 asej=6.415e-14 adej=6.415e-14 psej=4.752e-06 pdej=4.752e-06 $ 60 ohm / 1, so R C = 3.6 ps against a 25 ps stage delay
Cs10 s10 vss {cwire}
Cb11 n1 s11 {128f*cap_scale} $ bank bit 1, 2 x 64 fF, about 5% a step at the top band
Ns11 s11 bb1 vss vss nmos_lvt l=20n nfin=176 asej=1.283e-13 adej=1.283e-13 psej=9.504e-06 pdej=9.504e-06 $ 60 ohm / 2, so R C = 3.6 ps against a 25 ps stage delay
Cs11 s11 vss {cwire}
Cb12 n1 s12 {256f*cap_scale} $ bank bit 2, 4 x 64 fF, about 5% a step at the top band
Ns12 s12 bb2 vss vss nmos_lvt l=20n nfin=352 asej=2.566e-13 adej=2.566e-13 psej=1.901e-05 pdej=1.901e-05 $ 60 ohm / 4, so R C = 3.6 ps against a 25 ps stage delay
Cs12 s12 vss {cwire}
Cb13 n1 s13 {512f*cap_scale} $ bank bit 3, 8 x 64 fF, about 5% a step at the top band
Ns13 s13 bb3 vss vss nmos_lvt l=20n nfin=704 asej=5.132e-13 adej=5.132e-13 psej=3.802e-05 pdej=3.802e-05 $ 60 ohm / 8, so R C = 3.6 ps against a 25 ps stage delay
Cs13 s13 vss {cwire}

* stage 2
Nrn2 n2 n1 vss vss nmos_lvt l=40n nfin=2000 asej=1.458e-12 adej=1.458e-12 psej=0.000108 pdej=0.000108 $ twice minimum length for flicker noise, 23 ps a stage at 7.25 GHz
Nrp2 n2 n1 vring vdd pmos_lvt l=40n nfin=3000 asej=2.187e-12 adej=2.187e-12 psej=0.000162 pdej=0.000162 $ 1.5 x nmos fins, holds vring near 0.45 V at 10 mA so the header stays saturated
Cn2 n2 vss {cwire}
Cf2 n2 vss {400f*cap_scale} $ fixed load, sets the top band with the devices' own 0.5 pF
Cb20 n2 s20 {64f*cap_scale} $ bank bit 0, 1 x 64 fF, about 5% a step at the top band
Ns20 s20 bb0 vss vss nmos_lvt l=20n nfin=88 asej=6.415e-14 adej=6.415e-14 psej=4.752e-06 pdej=4.752e-06 $ 60 ohm / 1, so R C = 3.6 ps against a 25 ps stage delay
Cs20 s20 vss {cwire}
Cb21 n2 s21 {128f*cap_scale} $ bank bit 1, 2 x 64 fF, about 5% a step at the top band
Ns21 s21 bb1 vss vss nmos_lvt l=20n nfin=176 asej=1.283e-13 adej=1.283e-13 psej=9.504e-06 pdej=9.504e-06 $ 60 ohm / 2, so R C = 3.6 ps against a 25 ps stage delay
Cs21 s21 vss {cwire}
Cb22 n2 s22 {256f*cap_scale} $ bank bit 2, 4 x 64 fF, about 5% a step at the top band
Ns22 s22 bb2 vss vss nmos_lvt l=20n nfin=352 asej=2.566e-13 adej=2.566e-13 psej=1.901e-05 pdej=1.901e-05 $ 60 ohm / 4, so R C = 3.6 ps against a 25 ps stage delay
Cs22 s22 vss {cwire}
Cb23 n2 s23 {512f*cap_scale} $ bank bit 3, 8 x 64 fF, about 5% a step at the top band
Ns23 s23 bb3 vss vss nmos_lvt l=20n nfin=704 asej=5.132e-13 adej=5.132e-13 psej=3.802e-05 pdej=3.802e-05 $ 60 ohm / 8, so R C = 3.6 ps against a 25 ps stage delay
Cs23 s23 vss {cwire}

* stage 3
Nrn3 n3 n2 vss vss nmos_lvt l=40n nfin=2000 asej=1.458e-12 adej=1.458e-12 psej=0.000108 pdej=0.000108 $ twice minimum length for flicker noise, 23 ps a stage at 7.25 GHz
Nrp3 n3 n2 vring vdd pmos_lvt l=40n nfin=3000 asej=2.187e-12 adej=2.187e-12 psej=0.000162 pdej=0.000162 $ 1.5 x nmos fins, holds vring near 0.45 V at 10 mA so the header stays saturated
Cn3 n3 vss {cwire}
Cf3 n3 vss {400f*cap_scale} $ fixed load, sets the top band with the devices' own 0.5 pF
Cb30 n3 s30 {64f*cap_scale} $ bank bit 0, 1 x 64 fF, about 5% a step at the top band
Ns30 s30 bb0 vss vss nmos_lvt l=20n nfin=88 asej=6.415e-14 adej=6.415e-14 psej=4.752e-06 pdej=4.752e-06 $ 60 ohm / 1, so R C = 3.6 ps against a 25 ps stage delay
Cs30 s30 vss {cwire}
Cb31 n3 s31 {128f*cap_scale} $ bank bit 1, 2 x 64 fF, about 5% a step at the top band
Ns31 s31 bb1 vss vss nmos_lvt l=20n nfin=176 asej=1.283e-13 adej=1.283e-13 psej=9.504e-06 pdej=9.504e-06 $ 60 ohm / 2, so R C = 3.6 ps against a 25 ps stage delay
Cs31 s31 vss {cwire}
Cb32 n3 s32 {256f*cap_scale} $ bank bit 2, 4 x 64 fF, about 5% a step at the top band
Ns32 s32 bb2 vss vss nmos_lvt l=20n nfin=352 asej=2.566e-13 adej=2.566e-13 psej=1.901e-05 pdej=1.901e-05 $ 60 ohm / 4, so R C = 3.6 ps against a 25 ps stage delay
Cs32 s32 vss {cwire}
Cb33 n3 s33 {512f*cap_scale} $ bank bit 3, 8 x 64 fF, about 5% a step at the top band
Ns33 s33 bb3 vss vss nmos_lvt l=20n nfin=704 asej=5.132e-13 adej=5.132e-13 psej=3.802e-05 pdej=3.802e-05 $ 60 ohm / 8, so R C = 3.6 ps against a 25 ps stage delay
Cs33 s33 vss {cwire}

* level restorer on vdd, ring node swings 0 to vring
Non out n3 vss vss nmos_lvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ outbuf and the TSPC clock input, about 3 fF, 8 ps edges
Nop out n3 vdd vdd pmos_lvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ matches Non, and leaks a little while n3 sits at vring
.ends vco
