dunkar input 1 db compression at 34 ghz, code 333

.param code1=3 code2=3 code3=3

.param freq=34g
.csparam freq={freq}

* supply, reference and trim pins
.include benches/harness.sp
xharness vcc iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 harness code1={code1} code2={code2} code3={code3}

* ports
* the available power in dbm is the level of vlevel, which benches/stepped.py steps
vlevel level 0 dc -100
bsource drive 0 v = 20*pow(10, (v(level)-30)/20)*sin(2*3.141592653589793*freq*time)
rsource drive rfin 50
rout rfout 0 50

.include circuits/dunkar.sp
xdut rfin rfout vcc 0 iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 dunkar

.end
