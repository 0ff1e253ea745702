.subckt interstage2 c2 x2 b3 e3 vr2 gnd
xlc c2 vr2 gnd coil outer=40.3 turns=2 width=5 $ 0.15 nh stage 2 choke
xlb x2 b3 gnd coil outer=73.32 turns=2 width=4 $ 0.52 nh series l into the q3 base

* q3 emitter return
lret e3 ret 15p $ estimated via stack and strap to the ground plane
rret ret gnd 0.3
.ends
