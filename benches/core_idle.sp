dunkar core idle supply current at code 333

.param code1=3 code2=3 code3=3

* supply and reference
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vcc 0.5n
iref 0 iref 10u
rirefpar iref 0 1meg

* trim pins
vt1b0 s1b0 0 {vdd*(code1-2*floor(code1/2))}
vt1b1 s1b1 0 {vdd*(floor(code1/2)-2*floor(code1/4))}
vt1b2 s1b2 0 {vdd*floor(code1/4)}
vt2b0 s2b0 0 {vdd*(code2-2*floor(code2/2))}
vt2b1 s2b1 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
vt2b2 s2b2 0 {vdd*floor(code2/4)}
vt3b0 s3b0 0 {vdd*(code3-2*floor(code3/2))}
vt3b1 s3b1 0 {vdd*(floor(code3/2)-2*floor(code3/4))}
vt3b2 s3b2 0 {vdd*floor(code3/4)}
rt1b0 s1b0 t1b0 1k
rt1b1 s1b1 t1b1 1k
rt1b2 s1b2 t1b2 1k
rt2b0 s2b0 t2b0 1k
rt2b1 s2b1 t2b1 1k
rt2b2 s2b2 t2b2 1k
rt3b0 s3b0 t3b0 1k
rt3b1 s3b1 t3b1 1k
rt3b2 s3b2 t3b2 1k

* chokes as their series resistance, returns tied to the supply
rchoke1 c1 vr1 1.5
rchoke2 c2 vr2 1.5
rchoke3 c3 vr3 1.5
rreturn1 vr1 vcc 0.01
rreturn2 vr2 vcc 0.01
rreturn3 vr3 vcc 0.01
remitter1 e1 0 0.01
remitter2 e2 0 0.01
remitter3 e3 0 0.01

* pins that the coil networks would hold
rrfin rfin 0 50
rin1 in1 0 1meg
rnt1 nt1 0 1meg
rx1 x1 0 1meg
rx2 x2 0 1meg
rrfout rfout 0 50

xdut rfin in1 b1 nt1 c1 e1 x1 b2 c2 e2 x2 b3 c3 e3 rfout vr1 vr2 vr3 vcc 0 iref
+ t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 dunkar_core

.control
set num_threads=1
save i(vsupply)
tran 0.2n 200n
let isupply = -i(vsupply)*1e3
meas tran ivcc_ma avg isupply from=150n to=200n
.endc
.end
