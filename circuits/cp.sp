* cascoded current-steering charge pump
.subckt cp up upb dn dnb ibias preset vmid out vdd vss

* current reference
Nref nref ibias vss vss nmos_lvt l=60n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ l=60n for matching, Icp/4 gives 0.2 to 1.8 uA a fin at ss
Nrefc ibias ibias nref vss nmos_lvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ twice the fins puts nref near 0.09 V (self-cascode diode)
Ncopy ncopy ibias vss vss nmos_lvt l=60n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ unit copy feeding the PMOS reference
Ncopyc pbias ibias ncopy vss nmos_lvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07
Npref pref pbias vdd vdd pmos_lvt l=60n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ l=60n, at most 0.9 uA a fin at ss for headroom
Nprefc pbias pbias pref vdd pmos_lvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.296e-06 pdej=1.296e-06 $ self-cascode, twice the fins

* up leg sinks from out
Nsrc nsrc ibias vss vss nmos_lvt l=60n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.296e-06 pdej=1.296e-06 $ 4x reference, 6.4 to 55 uA over the codes at tt
Ncas ncom ibias nsrc vss nmos_lvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.592e-06 pdej=2.592e-06 $ 4x
Nupout out upgate ncom vss nmos_lvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ 12 fins, icp 15 sinks within 2.2% from 0.25 to 0.42 V (72 uA at ff, 43 uA at ss)
Nupidle idle upbgate ncom vss nmos_lvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ matches Nupout

* dn leg sources into out
Npsrc psrc pbias vdd vdd pmos_lvt l=60n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.592e-06 pdej=2.592e-06 $ 4x reference, 6.4 to 55 uA over the codes at tt
Npcas pcom pbias psrc vdd pmos_lvt l=20n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=5.184e-06 pdej=5.184e-06 $ 4x
Ndnout out dnbgate pcom vdd pmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ 16 fins, icp 15 sources within 3.3% from 0.25 to 0.42 V at ss
Ndnidle idle dngate pcom vdd pmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07 $ matches Ndnout

* The gates are skewed so that each pair makes before it breaks, because a common
* node left floating for a few ps loses about 0.2 fC. Preset forces both legs idle.
* switch drivers
Nuponpa uponmid upb vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ fast rise, switch on before idle turns off
Nuponpb upgate preset uponmid vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nuponna upgate upb vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ 3 fins trim the UP charge against DN at tt
Nuponnb upgate preset vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07
Nupoffna upbgate up upoffmid vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ slow fall, idle stays on until out is on
Nupoffnb upoffmid presetb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nupoffpa upbgate up vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ fast rise
Nupoffpb upbgate presetb vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07
Ndnonna dnbgate dn dnonmid vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ fast fall, PMOS switch on before idle turns off
Ndnonnb dnonmid presetb vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ndnonpa dnbgate dn vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ slow rise
Ndnonpb dnbgate presetb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Ndnoffpa dnoffmid dnb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ slow rise, idle stays on until out is off
Ndnoffpb dngate preset dnoffmid vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Ndnoffna dngate dnb vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ fast fall
Ndnoffnb dngate preset vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07
Npresetbp presetb preset vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the 40-fin switch and the drivers
Npresetbn presetb preset vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* replica amplifier, idle follows out
Ntail tail ibias vss vss nmos_lvt l=60n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ 1.5 Icp (9.6 to 82 uA at tt), so the idle node can absorb a full leg
Ninp amirror out tail vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ slvt: input range must reach 0.25 V at ss
Ninn idle idle tail vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ slvt, follower feedback
Nloadd amirror amirror vdd vdd pmos_lvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ l=40n, 8 fins keep the pair out of triode at 0.42 V
Nloado idle amirror vdd vdd pmos_lvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07

Chold idle vss {5e-13*cap_scale} $ a 55 uA leg for 100 ps moves it 11 mV at tt

* preset ties out to vmid
Npresetn out preset vmid vss nmos_lvt l=20n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=2.16e-06 pdej=2.16e-06 $ 40 fins each, about 200 Ohm near vmid at tt
Npresetp out presetb vmid vdd pmos_lvt l=20n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=2.16e-06 pdej=2.16e-06

* wire load
Cnref nref vss {cwire}
Cncopy ncopy vss {cwire}
Cpbias pbias vss {cwire}
Cpref pref vss {cwire}
Cnsrc nsrc vss {cwire}
Cncom ncom vss {cwire}
Cpsrc psrc vss {cwire}
Cpcom pcom vss {cwire}
Cupgate upgate vss {cwire}
Cupbgate upbgate vss {cwire}
Cdngate dngate vss {cwire}
Cdnbgate dnbgate vss {cwire}
Cpresetb presetb vss {cwire}
Cuponmid uponmid vss {cwire}
Cupoffmid upoffmid vss {cwire}
Cdnonmid dnonmid vss {cwire}
Cdnoffmid dnoffmid vss {cwire}
Ctail tail vss {cwire}
Camirror amirror vss {cwire}
Cidle idle vss {cwire}
.ends cp
