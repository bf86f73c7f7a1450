* ring step: the coarse step switched at band 0 and band 15, tt, schematic, ivco ideal at the bias block's 193 uA
.include kit_models.sp
.param res_scale=1.0 cap_scale=1.0 cwire=0.15e-15 vsupply=0.7 ivco=193.2e-6
.temp 25
.include ../circuits/vco.sp
.include ../circuits/outbuf.sp

* The bias block takes 1 us to settle, which would make this run ten times longer, so ivco is an ideal sink of
* the bias block's clocked value at tt and hold starts where the header settles on it (model.bias.header_level).
* hold is left free, so any charge that the step puts on the filter shows. Under uic Chold takes its
* start from both of its nodes, so vdd is in the .ic line too. Other corners: swap the kit card,
* .temp, the .param line and the .ic line (hold and the supply).

vsupply vdd 0 {vsupply}
vload vddload 0 {vsupply}
iivco ivco 0 {ivco}

* ctrl at the top of the window through 300 Ohm
vctrl ctrlsource 0 0.42
rctrl ctrlsource ctrl 300
cctrl ctrl 0 20f

* band 0 until 100 ns, then band 15; the step goes down at 20 ns and back at 50 ns, up at 120 ns and back at 150 ns
vband bandsource 0 pwl(0 0 100n 0 100.02n {vsupply})
rb0 bandsource b0 1k
rb1 bandsource b1 1k
rb2 bandsource b2 1k
rb3 bandsource b3 1k
vdown downsource 0 pwl(0 0 20n 0 20.02n {vsupply} 50n {vsupply} 50.02n 0)
rdown downsource stepdown 1k
vup upsource 0 pwl(0 0 120n 0 120.02n {vsupply} 150n {vsupply} 150.02n 0)
rup upsource stepup 1k
cb0 b0 0 {cwire}
cb1 b1 0 {cwire}
cb2 b2 0 {cwire}
cb3 b3 0 {cwire}
cdown stepdown 0 {cwire}
cup stepup 0 {cwire}

Xvco ctrl b0 b1 b2 b3 stepup stepdown ivco out vdd 0 vco
Xoutbuf out bufout vddload 0 outbuf
cbuf bufout 0 20f

.ic v(vdd)=0.7 v(xvco.hold)=0.3226 v(xvco.timer)=0.7 v(xvco.n2)=0.7

.options method=trap
.control
set num_threads=1
save out xvco.hold xvco.vring
tran 1p 180n 0 1p uic
wrdata ring_step.txt v(out) v(xvco.hold) v(xvco.vring)
meas tran hold_start avg v(xvco.hold) from=15n to=20n
meas tran hold_down avg v(xvco.hold) from=45n to=50n
meas tran hold_back avg v(xvco.hold) from=95n to=100n
meas tran hold_up avg v(xvco.hold) from=145n to=150n
meas tran hold_end avg v(xvco.hold) from=175n to=180n
* period over four cycles at times after each switching: settled when it matches the one 25 ns on
meas tran down2_first when v(out)=0.35 rise=1 td=22n
meas tran down2_last when v(out)=0.35 rise=5 td=22n
let period_down2 = (down2_last - down2_first)/4
meas tran down5_first when v(out)=0.35 rise=1 td=25n
meas tran down5_last when v(out)=0.35 rise=5 td=25n
let period_down5 = (down5_last - down5_first)/4
meas tran down10_first when v(out)=0.35 rise=1 td=30n
meas tran down10_last when v(out)=0.35 rise=5 td=30n
let period_down10 = (down10_last - down10_first)/4
meas tran down25_first when v(out)=0.35 rise=1 td=45n
meas tran down25_last when v(out)=0.35 rise=5 td=45n
let period_down25 = (down25_last - down25_first)/4
meas tran back2_first when v(out)=0.35 rise=1 td=52n
meas tran back2_last when v(out)=0.35 rise=5 td=52n
let period_back2 = (back2_last - back2_first)/4
meas tran back5_first when v(out)=0.35 rise=1 td=55n
meas tran back5_last when v(out)=0.35 rise=5 td=55n
let period_back5 = (back5_last - back5_first)/4
meas tran back10_first when v(out)=0.35 rise=1 td=60n
meas tran back10_last when v(out)=0.35 rise=5 td=60n
let period_back10 = (back10_last - back10_first)/4
meas tran back25_first when v(out)=0.35 rise=1 td=75n
meas tran back25_last when v(out)=0.35 rise=5 td=75n
let period_back25 = (back25_last - back25_first)/4
meas tran up2_first when v(out)=0.35 rise=1 td=122n
meas tran up2_last when v(out)=0.35 rise=5 td=122n
let period_up2 = (up2_last - up2_first)/4
meas tran up5_first when v(out)=0.35 rise=1 td=125n
meas tran up5_last when v(out)=0.35 rise=5 td=125n
let period_up5 = (up5_last - up5_first)/4
meas tran up10_first when v(out)=0.35 rise=1 td=130n
meas tran up10_last when v(out)=0.35 rise=5 td=130n
let period_up10 = (up10_last - up10_first)/4
meas tran up25_first when v(out)=0.35 rise=1 td=145n
meas tran up25_last when v(out)=0.35 rise=5 td=145n
let period_up25 = (up25_last - up25_first)/4
meas tran upback2_first when v(out)=0.35 rise=1 td=152n
meas tran upback2_last when v(out)=0.35 rise=5 td=152n
let period_upback2 = (upback2_last - upback2_first)/4
meas tran upback5_first when v(out)=0.35 rise=1 td=155n
meas tran upback5_last when v(out)=0.35 rise=5 td=155n
let period_upback5 = (upback5_last - upback5_first)/4
meas tran upback10_first when v(out)=0.35 rise=1 td=160n
meas tran upback10_last when v(out)=0.35 rise=5 td=160n
let period_upback10 = (upback10_last - upback10_first)/4
meas tran upback25_first when v(out)=0.35 rise=1 td=175n
meas tran upback25_last when v(out)=0.35 rise=5 td=175n
let period_upback25 = (upback25_last - upback25_first)/4
print period_down2 period_down5 period_down10 period_down25 period_back2 period_back5 period_back10 period_back25 period_up2 period_up5 period_up10 period_up25 period_upback2 period_upback5 period_upback10 period_upback25
print hold_start hold_down hold_back hold_up hold_end
.endc
.end
