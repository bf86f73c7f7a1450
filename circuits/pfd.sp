* TSPC phase-frequency detector and bang-bang sampler
.subckt pfd ref fb up upb dn dnb early vdd vss

* up half, set by ref
Nupre1 upre rst vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ precharge, 2 fins, ref to up 30 ps at tt
Nupre2 ua ref upre vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ precharge gated by ref
Nuclr ua rst vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ reset pulls ua low
Nuhold ub ua vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ clears ub after reset
Nuset1 ub ref uset vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ sets ub on the ref edge
Nuset2 uset ua vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ set enabled while ua is high

* dn half, set by fb
Ndpre1 dpre rst vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as the up half
Ndpre2 da fb dpre vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as the up half
Ndclr da rst vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as the up half
Ndhold db da vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as the up half
Ndset1 db fb dset vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as the up half
Ndset2 dset da vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as the up half

* The keeper holds ub while ref is low, so the block has a DC operating point.
* up outputs
Nutgn ut vdd ub vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ pass gate matches one inverter delay
Nutgp ut vss ub vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ pass gate
Nuouttp up ut vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives about 4 fins of pump gate
Nuouttn up ut vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nubufcp uc ub vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ 4 fins, sized so up and upb cross within 1 ps
Nubufcn uc ub vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nuoutcp upb uc vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives about 7 fins of pump gate
Nuoutcn upb uc vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nukeepp ub uc vdd vdd pmos_lvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper, l=40n so the set path wins
Nukeepn ub uc vss vss nmos_lvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak keeper

* dn outputs
Ndtgn dt vdd db vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ as the up outputs
Ndtgp dt vss db vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ as the up outputs
Ndouttp dn dt vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as the up outputs
Ndouttn dn dt vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as the up outputs
Ndbufcp dc db vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ as the up outputs
Ndbufcn dc db vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ as the up outputs
Ndoutcp dnb dc vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as the up outputs
Ndoutcn dnb dc vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ as the up outputs
Ndkeepp db dc vdd vdd pmos_lvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ as the up outputs
Ndkeepn db dc vss vss nmos_lvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ as the up outputs

* reset when both are set
Nrstp1 rstp ub vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ NOR of ub and db, series PMOS doubled
Nrstp2 rstn0 db rstp vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nrstn1 rstn0 ub vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nrstn2 rstn0 db vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* reset delay
Nrstd1p rstd1 rstn0 vdd vdd pmos_lvt l=30n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ l=30n stages set the reset pulse near 58 ps at tt
Nrstd1n rstd1 rstn0 vss vss nmos_lvt l=30n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nrstd2p rstd2 rstd1 vdd vdd pmos_lvt l=30n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nrstd2n rstd2 rstd1 vss vss nmos_lvt l=30n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nrstd3p rstd3 rstd2 vdd vdd pmos_lvt l=30n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nrstd3n rstd3 rstd2 vss vss nmos_lvt l=30n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nrstd4p rst rstd3 vdd vdd pmos_lvt l=30n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nrstd4n rst rstd3 vss vss nmos_lvt l=30n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* early: fb sampled on ref, then resolved by a second flop on ref
Xsample vss vdd ref fb fbn DFFHQNx1_ASAP7_75t_L
Xresolve vss vdd ref fbn early DFFHQNx1_ASAP7_75t_L

* wire load
Cupre upre vss {cwire}
Cua ua vss {cwire}
Cub ub vss {cwire}
Cuset uset vss {cwire}
Cdpre dpre vss {cwire}
Cda da vss {cwire}
Cdb db vss {cwire}
Cdset dset vss {cwire}
Cut ut vss {cwire}
Cuc uc vss {cwire}
Cdt dt vss {cwire}
Cdc dc vss {cwire}
Crstp rstp vss {cwire}
Crstn0 rstn0 vss {cwire}
Crstd1 rstd1 vss {cwire}
Crstd2 rstd2 vss {cwire}
Crstd3 rstd3 vss {cwire}
Crst rst vss {cwire}
Cfbn fbn vss {cwire}
.ends pfd
