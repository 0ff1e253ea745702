.subckt input_match rfin in1 b1 e1 gnd
xlp rfin gnd gnd coil outer=134.5 turns=2 width=4 $ shunt l at the pad, also the dc path of rfin
xlb in1 b1 gnd coil outer=60 turns=2 width=5 $ series l, tunes out the input capacitance of q1

* q1 emitter return
lret e1 ret 15p $ estimated via stack and strap to the ground plane
rret ret gnd 0.3
.ends
