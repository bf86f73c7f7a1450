* loop filter
.subckt lf out vss
Rzero out zero {3e3*res_scale} $ Icp R = 0.12 V at 40 uA
Cintegral zero vss {50e-12*cap_scale} $ zero near 1.1 MHz
Cripple out vss {4e-12*cap_scale} $ pole near 14 MHz
Czero zero vss {cwire}
.ends lf
