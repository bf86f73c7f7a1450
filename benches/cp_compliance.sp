* cp compliance: UP and DN current against out at icp 0, tt
.include kit_models.sp
.include ../circuits/cp.sp
.temp 25
.param res_scale=1.0 cap_scale=1.0 cwire=0.15e-15 mismatch_vt=0.015

vdd vdd 0 0.7
vhigh high 0 0.7
vpreset preset 0 0
vmid vmid 0 0.335
vout vout 0 0.335

* UP held on
iup 0 ibiasup 1.6u $ ibias of icp 0, the smallest trimmed current
vup vout outup 0
xup high 0 0 high ibiasup preset vmid outup vdd 0 cp

* DN held on
idn 0 ibiasdn 1.6u
vdn vout outdn 0
xdn 0 high high 0 ibiasdn preset vmid outdn vdd 0 cp

* both on, the net is the mismatch
iboth 0 ibiasboth 1.6u
vboth vout outboth 0
xboth high 0 high 0 ibiasboth preset vmid outboth vdd 0 cp

.control
set num_threads=1
dc vout 0.25 0.42 0.01
let sink_ua = 1e6*i(vup)
let source_ua = -1e6*i(vdn)
let net_ua = -1e6*i(vboth)
let mismatch_pct = 100*net_ua/(0.5*(sink_ua + source_ua))
print sink_ua source_ua net_ua mismatch_pct
meas dc sink_min min sink_ua
meas dc source_min min source_ua
meas dc mismatch_max max mismatch_pct
meas dc mismatch_min min mismatch_pct
.endc
.end
