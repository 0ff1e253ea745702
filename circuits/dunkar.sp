.subckt dunkar rfin rfout vcc gnd iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2
xcore rfin in1 b1 nt1 c1 e1 x1 b2 c2 e2 x2 b3 c3 e3 rfout vcc gnd iref
+ t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 dunkar_core

* coil networks
xinput rfin in1 b1 e1 gnd input_match
xneutral b1 nt1 gnd neutral_coil
xinter1 c1 x1 b2 e2 vcc gnd interstage1
xinter2 c2 x2 b3 e3 vcc gnd interstage2
xoutput c3 vcc gnd output_match

* estimated core wiring
xwires b1 c1 nt1 b2 c2 b3 c3 gnd core_wiring
.ends
