.subckt dunkar rfin rfout vcc gnd iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2
xchain rfin rfout vcc gnd iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 x1 x1 x2 x2 dunkar_chain
.ends

* the amplifier with its two interstage cuts brought out, each as the core's coupling-cap pin and the coil
* network's end, so the model can drive and load the three sections on their own
.subckt dunkar_chain rfin rfout vcc gnd iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 x1 x1coil x2 x2coil
xcore rfin in1 b1 nt1 c1 e1 x1 b2 c2 e2 x2 b3 c3 e3 rfout vr1 vr2 vr3 vcc gnd iref
+ t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 dunkar_core

* coil networks
xinput rfin in1 b1 e1 gnd input_match
xneutral b1 nt1 gnd neutral_coil
xinter1 c1 x1coil b2 e2 vr1 gnd interstage1
xinter2 c2 x2coil b3 e3 vr2 gnd interstage2
xoutput c3 vr3 rfout gnd output_match

* supply star from the vcc pin to the choke returns
xrail vcc vr1 vr2 vr3 gnd supply_rail
.ends
