dunkar core idle supply current at code 333

.param code1=3 code2=3 code3=3

* supply, reference and trim pins
.include benches/harness.sp
xharness vcc iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 harness code1={code1} code2={code2} code3={code3}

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
save i(v.xharness.vsupply)
tran 0.2n 200n
let isupply = -i(v.xharness.vsupply)*1e3
meas tran ivcc_ma avg isupply from=150n to=200n
.endc
.end
