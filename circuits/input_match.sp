.subckt input_match rfin in1 b1 e1 gnd
xlp rfin gnd gnd coil outer=106 turns=2 width=4 $ 0.88 nh shunt l at the pad, also the dc path of rfin
xlb in1 b1 gnd coil outer=77.16 turns=1 width=6 $ 0.17 nh series l into the q1 base

* q1 emitter return
lret e1 ret 15p $ estimated via stack and strap to the ground plane
rret ret gnd 0.3
.ends
