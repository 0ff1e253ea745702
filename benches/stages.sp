dunkar stages 2 and 3, each alone with its loads, at stage codes 3, 0 and 7

.param code2=3 code3=3

* copy a: supply, reference and trim pins
.include benches/harness.sp
xharnessa vcca irefa t1b0a t1b1a t1b2a t2b0a t2b1a t2b2a t3b0a t3b1a t3b2a harness code1=3 code2={code2} code3=3

* copy b: supply, reference and trim pins
xharnessb vccb irefb t1b0b t1b1b t1b2b t2b0b t2b1b t2b2b t3b0b t3b1b t3b2b harness code1=3 code2=3 code3={code3}

* copy a, stage 2 between the interstage 1 coil and x2
* stage 1 drives 50 ohm from its x1 pin, and the interstage 2 coil ends in 50 ohm
vin2 port1a 0 dc 0 ac 1 portnum 1 z0 50
cblocka port1a x1coila 10p
vout2 x2a 0 dc 0 ac 1 portnum 2 z0 50
rrfina rfina 0 50
rx1a x1a 0 50
rx2a x2opena 0 50
rrfouta rfouta 0 50
xcorea rfina in1a b1a nt1a c1a e1a x1a b2a c2a e2a x2a b3a c3a e3a rfouta vr1a vr2a vr3a vcca 0 irefa
+ t1b0a t1b1a t1b2a t2b0a t2b1a t2b2a t3b0a t3b1a t3b2a dunkar_core
xinputa rfina in1a b1a e1a 0 input_match
xneutrala b1a nt1a 0 neutral_coil
xinter1a c1a x1coila b2a e2a vr1a 0 interstage1
xinter2a c2a x2opena b3a e3a vr2a 0 interstage2
xoutputa c3a vr3a rfouta 0 output_match
xraila vcca vr1a vr2a vr3a 0 supply_rail

* copy b, stage 3 between the interstage 2 coil and rfout
* stage 2 drives 50 ohm from its x2 pin
vin3 port1b 0 dc 0 ac 1 portnum 3 z0 50
cblockb port1b x2coilb 10p
vout3 rfoutb 0 dc 0 ac 1 portnum 4 z0 50
rrfinb rfinb 0 50
rx2b x2b 0 50
xcoreb rfinb in1b b1b nt1b c1b e1b x1b b2b c2b e2b x2b b3b c3b e3b rfoutb vr1b vr2b vr3b vccb 0 irefb
+ t1b0b t1b1b t1b2b t2b0b t2b1b t2b2b t3b0b t3b1b t3b2b dunkar_core
xinputb rfinb in1b b1b e1b 0 input_match
xneutralb b1b nt1b 0 neutral_coil
xinter1b c1b x1b b2b e2b vr1b 0 interstage1
xinter2b c2b x2coilb b3b e3b vr2b 0 interstage2
xoutputb c3b vr3b rfoutb 0 output_match
xrailb vccb vr1b vr2b vr3b 0 supply_rail

.control
set num_threads=1
sp lin 199 1g 100g
wrdata stage2_code3.txt s_1_1 s_2_1 s_1_2 s_2_2
wrdata stage3_code3.txt s_3_3 s_4_3 s_3_4 s_4_4

alterparam code2=0
alterparam code3=0
reset
sp lin 199 1g 100g
wrdata stage2_code0.txt s_1_1 s_2_1 s_1_2 s_2_2
wrdata stage3_code0.txt s_3_3 s_4_3 s_3_4 s_4_4

alterparam code2=7
alterparam code3=7
reset
sp lin 199 1g 100g
wrdata stage2_code7.txt s_1_1 s_2_1 s_1_2 s_2_2
wrdata stage3_code7.txt s_3_3 s_4_3 s_3_4 s_4_4
.endc
.end
