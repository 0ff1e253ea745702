dunkar stability at codes 000 and 777

.param code1=0 code2=0 code3=0

* supply, reference and trim pins
.include benches/harness.sp
xharness vcc iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 harness code1={code1} code2={code2} code3={code3}

* ports
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 1 portnum 2 z0 50

.include circuits/dunkar.sp
xdut rfin rfout vcc 0 iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 dunkar

.control
set num_threads=1
sp lin 199 1g 100g
wrdata low.txt s_1_1 s_2_1 s_1_2 s_2_2

alterparam code1=7
alterparam code2=7
alterparam code3=7
reset
sp lin 199 1g 100g
wrdata high.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
