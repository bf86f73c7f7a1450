Portem logic in d_cosim, 40 div_clk cycles at N = 23, FRAC = 19661, GAIN = 116.0
* Runs in a folder that holds portem_cosim.vvp, kit_inverter.sp and .spiceinit,
* as written by python3 -m model.cosim FOLDER, with kit_models.sp.

.include kit_models.sp
.include kit_inverter.sp
.temp 25

.param vdd=0.7 cload=0.5f
vdd vdd 0 {vdd}
vss vss 0 0

* Stimulus
vclk div_clk 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vrst rst_n 0 pwl(0 0 2.5n 0 2.52n {vdd})
vearly early 0 0

* Logic
.model portem_logic d_cosim simulation="ivlng" sim_args=["portem_cosim.vvp"] delay=20p
.model logic_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high=0.7 out_undef=0.35 t_rise=15p t_fall=15p

alogic_in [div_clk rst_n early] [d_div_clk d_rst_n d_early] logic_in
alogic [d_div_clk d_rst_n d_early] [~d_p3 ~d_p2 ~d_p1 ~d_p0 ~d_c7 ~d_c6 ~d_c5 ~d_c4 ~d_c3 ~d_c2 ~d_c1 ~d_c0
+ ~d_b3 ~d_b2 ~d_b1 ~d_b0] portem_logic
alogic_out [d_p3 d_p2 d_p1 d_p0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [pb3 pb2 pb1 pb0 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0] logic_out

* Restoring inverters
xp3 vss vdd pb3 p3 INVx1_ASAP7_75t_L
xp2 vss vdd pb2 p2 INVx1_ASAP7_75t_L
xp1 vss vdd pb1 p1 INVx1_ASAP7_75t_L
xp0 vss vdd pb0 p0 INVx1_ASAP7_75t_L
xc7 vss vdd cb7 c7 INVx1_ASAP7_75t_L
xc6 vss vdd cb6 c6 INVx1_ASAP7_75t_L
xc5 vss vdd cb5 c5 INVx1_ASAP7_75t_L
xc4 vss vdd cb4 c4 INVx1_ASAP7_75t_L
xc3 vss vdd cb3 c3 INVx1_ASAP7_75t_L
xc2 vss vdd cb2 c2 INVx1_ASAP7_75t_L
xc1 vss vdd cb1 c1 INVx1_ASAP7_75t_L
xc0 vss vdd cb0 c0 INVx1_ASAP7_75t_L

* Loads
cp3 p3 0 {cload}
cp2 p2 0 {cload}
cp1 p1 0 {cload}
cp0 p0 0 {cload}
cc7 c7 0 {cload}
cc6 c6 0 {cload}
cc5 c5 0 {cload}
cc4 c4 0 {cload}
cc3 c3 0 {cload}
cc2 c2 0 {cload}
cc1 c1 0 {cload}
cc0 c0 0 {cload}

.options method=trap

.control
set num_threads=1
tran 1p 164n
let p = (8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0)) / 0.7
let code = (128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / 0.7

* Sample each cycle 2.5 ns after its rising div_clk edge
let cycle = 1
while cycle <= 40
  let moment = 3.5n + 4n * cycle
  meas tran p_now find p at=$&moment
  meas tran code_now find code at=$&moment
  echo cycle $&cycle p = $&p_now code = $&code_now
  let cycle = cycle + 1
end
.endc

.end
