* bias settle: ivco and the ring's fixed current after en rises, tt, schematic, icp 8, vstep low
.include kit_models.sp
.param res_scale=1.0 cap_scale=1.0 cwire=0.15e-15 vsupply=0.7
.temp 25
.include ../circuits/refbuf.sp
.include ../circuits/bias.sp

* The vco's header as drawn in circuits/vco.sp (diode, filter, fast start, Nf and the leg that the step
* down switches off), with the drains held where the ring holds vring. A ring running here would cost ten
* times the run time. The copy is the one that model.bias.header_lines() gives.
.subckt header ivco vring vdd vss
Nd ivco ivco vdd vdd pmos_lvt l=40n nfin=125 asej=9.113e-14 adej=9.113e-14 psej=6.75e-06 pdej=6.75e-06
Rhold ivco hold {80e3*res_scale}
Chold hold vdd {100e-12*cap_scale}
Ncomp hold vss hold vdd pmos_lvt l=40n nfin=3000 asej=2.187e-12 adej=2.187e-12 psej=0.000162 pdej=0.000162
Cwirehold hold vss {cwire}
Nbypassn ivco fast hold vss nmos_lvt l=20n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=5.184e-06 pdej=5.184e-06
Nbypassp ivco slow hold vdd pmos_lvt l=20n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=5.184e-06 pdej=5.184e-06
Ntimer timer ivco vdd vdd pmos_lvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Ctimer timer vss {2.5e-12*cap_scale}
Rclear timer vss {2e6*res_scale}
Nfastp fast timer vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nfastn fast timer vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nslowp slow fast vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Nslown slow fast vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Cwiretimer timer vss {cwire}
Cfast fast vss {cwire}
Cslow slow vss {cwire}
Nf vring hold vdd vdd pmos_lvt l=40n nfin=4250 asej=3.098e-12 adej=3.098e-12 psej=0.0002295 pdej=0.0002295
Nfdown vring hold vdd vdd pmos_lvt l=40n nfin=2000 asej=1.458e-12 adej=1.458e-12 psej=0.000108 pdej=0.000108
.ends header

vdd vdd 0 {vsupply}
vddbias vddbias 0 {vsupply}
vddring vddring 0 {vsupply}

* en rises at 20 ns through 1 kOhm with a 20 ps edge
ven ensource 0 pwl(0 0 20n 0 20.02n {vsupply})
ren ensource en 1k
cen en 0 0.15f

* vstep and icp through 1 kOhm
vvstep vstepin 0 0
rvstep vstepin vstep 1k
vicp3 icp3in 0 {vsupply}
ricp3 icp3in icp3 1k
vicp0 icp0in 0 0
ricp0 icp0in icp0 1k
vicp1 icp1in 0 0
ricp1 icp1in icp1 1k
vicp2 icp2in 0 0
ricp2 icp2in icp2 1k

* reference through 100 Ohm with 75 ps edges
* A tanh edge avoids the breakpoints of a pulse source, where the kit model can abort with a tiny time step.
Bsource source 0 V = {vsupply/2} + {vsupply/2}*tanh(18.6*sin(2*3.14159265*250e6*time))
Rsource source refin 100
Xrefbuf refin refclk vdd 0 refbuf
* DTC input and logic clock bridge
Cstandin refclk 0 3f

Xbias en refclk vstep icp0 icp1 icp2 icp3 ibias ivco vmid vddbias 0 bias

* pump reference diode and the gates it drives, as in the cp
Vibias ibias pumpdiode 0
Npumpbot pumpstack pumpdiode 0 0 nmos_lvt l=60n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07
Npumptop pumpdiode pumpdiode pumpstack 0 nmos_lvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07
Npumpgates 0 pumpdiode 0 0 nmos_lvt l=40n nfin=110 asej=8.019e-14 adej=8.019e-14 psej=5.94e-06 pdej=5.94e-06

* ring header into a fixed ring supply
Vivco ivcoport ivco 0
Xheader ivcoport ringsupply vddring 0 header
Vringsupply ringsupply 0 {0.64*vsupply}

* preset switch and replica input on vmid
Ivmid vmid 0 2u
Cvmidload vmid 0 5f

.options method=trap
.control
set num_threads=1
save i(vivco) i(vringsupply) v(ivco) v(xheader.hold) v(xheader.fast) i(vddbias)
* 1 us of bias wait after en and 0.28 us more
tran 1e-12 1.3e-6 0 5e-12
* ring current at the bias wait and at the end, each over one reference period
meas tran ring_wait avg i(vringsupply) from=1.016e-6 to=1.020e-6
meas tran ring_end avg i(vringsupply) from=1.296e-6 to=1.3e-6
meas tran ivco_end avg i(vivco) from=1.296e-6 to=1.3e-6
meas tran hold_end avg v(xheader.hold) from=1.296e-6 to=1.3e-6
meas tran ivco_level avg v(ivco) from=1.296e-6 to=1.3e-6
meas tran bypass_open when v(xheader.fast)=0.35 fall=1
meas tran supply avg i(vddbias) from=1.296e-6 to=1.3e-6
let supply_current = -supply
let wait_error = ring_wait/ring_end - 1
print ring_wait ring_end ivco_end hold_end ivco_level bypass_open supply_current wait_error
.endc
.end
