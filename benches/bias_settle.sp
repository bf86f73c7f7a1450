* bias settle: ivco from the operating point with ref running, tt, schematic, icp 8, vstep low
.include kit_models.sp
.param res_scale=1.0 cap_scale=1.0 cwire=0.15e-15
.temp 25
.include ../circuits/refbuf.sp
.include ../circuits/bias.sp

vdd vdd 0 0.7
vddbias vddbias 0 0.7
vddring vddring 0 0.7
ven en 0 0.7

* vstep and icp through 1 kOhm
vvstep vstepin 0 0
rvstep vstepin vstep 1k
vicp3 icp3in 0 0.7
ricp3 icp3in icp3 1k
vicp0 icp0in 0 0
ricp0 icp0in icp0 1k
vicp1 icp1in 0 0
ricp1 icp1in icp1 1k
vicp2 icp2in 0 0
ricp2 icp2in icp2 1k

* reference through 100 Ohm with 75 ps edges
* A tanh edge avoids the breakpoints of a pulse source, where the kit model can abort with a tiny time step.
Bsource source 0 V = 0.35 + 0.35*tanh(18.6*sin(2*3.14159265*250e6*time))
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

* ring header: the vco's diode and its 200x copy into a fixed ring supply
Vivco ringdiode ivco 0
Nringdiode ringdiode ringdiode vddring vddring pmos_lvt l=40n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=1.728e-06 pdej=1.728e-06
Nringcopy ringsupply ringdiode vddring vddring pmos_lvt l=40n nfin=6400 asej=4.666e-12 adej=4.666e-12 psej=0.0003456 pdej=0.0003456
Vringsupply ringsupply 0 0.45

* preset switch and replica input on vmid
Ivmid vmid 0 2u
Cvmidload vmid 0 5f

.options method=trap
.control
set num_threads=1
save i(vibias) i(vivco) v(vmid) i(vddbias)
* the run covers the 1 us bias wait and more
tran 1e-12 1.6e-6 0 5e-12
meas tran ivco_final avg i(vivco) from=1.5e-6 to=1.6e-6
meas tran ivco_early avg i(vivco) from=0.98e-6 to=1.02e-6
meas tran ibias_final avg i(vibias) from=1.5e-6 to=1.6e-6
meas tran vmid_final avg v(vmid) from=1.5e-6 to=1.6e-6
meas tran supply avg i(vddbias) from=1.5e-6 to=1.6e-6
let settle_error = abs(ivco_early/ivco_final - 1)
let supply_current = -supply
print ivco_final ibias_final vmid_final supply_current settle_error
.endc
.end
