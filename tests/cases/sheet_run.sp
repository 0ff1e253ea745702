* run at tt, 1.2 V, 27 C
.temp 27
.param vdd=1.2
.include cells.spice
.param code1=3 code2=3 code3=3
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vcc 0 iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 dunkar
.control
sp lin 199 1g 100g
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
