dunkar first stage alone at stage-1 codes 3, 0 and 7

.param code1=3 code2=3 code3=3 lscale=1

* supply, reference and trim pins
.include benches/harness.sp
xharness vcc iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 harness code1={code1} code2={code2} code3={code3}

* ports at the q1 base and after the interstage 1 coupling cap
vin port1 0 dc 0 ac 1 portnum 1 z0 50
cblock port1 b1 10p
vout x1 0 dc 0 ac 1 portnum 2 z0 50
rrfin rfin 0 50
rrfout rfout 0 50

* the amplifier cut at the q1 base and at x1
* the input match ends in 50 ohm instead of the q1 base, and the second stage hangs from its own x1
xcore rfin in1 b1 nt1 c1 e1 x1 b2 c2 e2 x2 b3 c3 e3 rfout vr1 vr2 vr3 vcc 0 iref
+ t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 dunkar_core
xinput rfin in1 b1open e1 0 input_match
rb1open b1open 0 50
xneutral b1 nt1 0 neutral_coil lscale={lscale}
xinter1 c1 x1open b2 e2 vr1 0 interstage1
xinter2 c2 x2 b3 e3 vr2 0 interstage2
xoutput c3 vr3 rfout 0 output_match
xrail vcc vr1 vr2 vr3 0 supply_rail

.control
set num_threads=1
sp lin 199 1g 100g
wrdata code3.txt s_1_1 s_2_1 s_1_2 s_2_2

alterparam code1=0
reset
sp lin 199 1g 100g
wrdata code0.txt s_1_1 s_2_1 s_1_2 s_2_2

alterparam code1=7
reset
sp lin 199 1g 100g
wrdata code7.txt s_1_1 s_2_1 s_1_2 s_2_2

* the neutralization coil 20 % below and above its drawn value, code 3
alterparam code1=3
alterparam lscale=0.8
reset
sp lin 199 1g 100g
wrdata lneut_low.txt s_1_1 s_2_1 s_1_2 s_2_2

alterparam lscale=1.2
reset
sp lin 199 1g 100g
wrdata lneut_high.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
