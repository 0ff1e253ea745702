dunkar stage currents at code 333

.param code1=3 code2=3 code3=3

* supply, reference and trim pins
.include benches/harness.sp
xharness vcc iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 harness code1={code1} code2={code2} code3={code3}

* ports
rin rfin 0 50
rout rfout 0 50

.include circuits/dunkar.sp
xdut rfin rfout vcc 0 iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 dunkar

.control
set num_threads=1
save l.xdut.xchain.xinter1.xlc.lseries#branch l.xdut.xchain.xinter2.xlc.lseries#branch l.xdut.xchain.xoutput.xlc.lseries#branch
tran 0.2n 100n
meas tran ic1 avg l.xdut.xchain.xinter1.xlc.lseries#branch from=80n to=100n
meas tran ic2 avg l.xdut.xchain.xinter2.xlc.lseries#branch from=80n to=100n
meas tran ic3 avg l.xdut.xchain.xoutput.xlc.lseries#branch from=80n to=100n
let ic1_ma = -ic1*1e3
let ic2_ma = -ic2*1e3
let ic3_ma = -ic3*1e3
print ic1_ma ic2_ma ic3_ma
.endc
.end
