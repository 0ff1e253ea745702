dunkar input 1 db compression at 34 ghz, code 333

.param code1=3 code2=3 code3=3

.param freq=34g
.csparam freq={freq}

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
* the available power in dbm is the level of vlevel, which benches/stepped.py steps
vlevel level 0 dc -100
bsource drive 0 v = 20*pow(10, (v(level)-30)/20)*sin(2*3.141592653589793*freq*time)
rsource drive rfin 50
rout rfout 0 50

.include circuits/dunkar.sp
xdut rfin rfout vcc 0 iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 dunkar

.end
