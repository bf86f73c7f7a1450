* loop filter
.subckt lf out vss
Rzero out zero {3e3*res_scale} $ Icp R 19 to 165 mV over the codes, so the trim holds Icp R abs(kf) near 0.085 V for kf -0.52 to -4.4 /V
Cintegral zero vss {50e-12*cap_scale} $ zero near 1.1 MHz, a fifth of the 5 MHz bandwidth, 55 to 59 deg of margin
Cripple out vss {4e-12*cap_scale} $ pole near 14 MHz, ripple filter above the bandwidth
Czero zero vss {cwire}
.ends lf
