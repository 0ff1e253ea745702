dunkar stage currents at code 333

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
